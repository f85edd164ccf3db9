"""Shares of a .noise run's integrated output noise, by groups of devices.

ngspice's integrated-noise plot (a .noise with a points-per-summary value, printed with
`print all`) lists one line per noise generator:

    onoise_total = 1.08e-01                                   (V rms, the whole output)
    onoise_total_n.xota.xm1.nsg13_hv_pmos = 3.55e-02          (V rms, one device's total)
    onoise_total_n.xota.xm1.nsg13_hv_pmos_flicker = 3.54e-02  (its parts: not used here)

Contributions add in power. noise_shares() returns each group's share of the total power in
percent; every device that a group names must be listed with a finite, positive
contribution (the kit's trap: a device that makes negative or no noise in .noise), and the
groups together may not exceed the total.
"""

import math
import re

from .errors import MeasError

_LINE = re.compile(r"^\s*onoise_total(?:_n\.(?P<inst>[\w.]+?)\.nsg13_hv_[np]mos)?\s*=\s*(?P<val>\S+)\s*$")


def device_noise(text):
    """(total, {instance path: contribution}) from the listing; V rms each.

    Instance paths are the subcircuit path of each kit MOS, e.g. 'xota.xm1'."""
    total = None
    devs = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        try:
            val = float(m.group("val"))
        except ValueError:
            raise MeasError(f"garbled noise value: {line.strip()!r}") from None
        if m.group("inst") is None:
            if total is not None:
                raise MeasError("two onoise_total lines: more than one noise run in the listing")
            total = val
        else:
            inst = m.group("inst")
            if inst in devs:
                raise MeasError(f"{inst} listed twice")
            devs[inst] = val
    if total is None:
        raise MeasError("no onoise_total line: not an integrated-noise listing")
    if not (math.isfinite(total) and total > 0):
        raise MeasError(f"onoise_total is {total}: no noise")
    return total, devs


def noise_shares(text, groups):
    """{group: percent of the output noise power} for groups {name: [instance paths]}."""
    total, devs = device_noise(text)
    shares = {}
    acc = 0.0
    for name, insts in groups.items():
        if not insts:
            raise MeasError(f"group {name} names no device")
        power = 0.0
        for inst in insts:
            if inst not in devs:
                raise MeasError(f"{inst} is not in the noise listing")
            v = devs[inst]
            if not (math.isfinite(v) and v > 0):
                raise MeasError(f"{inst} makes no positive noise in .noise ({v})")
            power += v * v
        shares[name] = 100.0 * power / (total * total)
        acc += power
    if acc > total * total * (1 + 1e-6):
        raise MeasError("the groups' noise exceeds the total: a device counted twice")
    return shares


_MOS = re.compile(r"^\s*(?P<name>[xXmM]\S*)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+"
                  r"(?P<model>sg13_hv_[np]mos)\b")


def ota_groups(cells_text, inst="xota", subckt="ota1"):
    """Device groups of a folded-cascode OTA by their terminal nets, from the subcircuit's text
    (schematic or extracted: devices are found by what they connect, not by their names).

    Returns {'sink': [...], 'pair': [...], 'src': [...], 'casc': [...]} of instance paths as
    the noise listing names them ('xota.x4'):
      pair  gate on INP or INN
      sink  NMOS, gate on VBCM or CMC, drain or source on FP/FN
      src   PMOS, gate on IB, drain or source on XP/XN
      casc  gate on VBNC or VBPC, drain or source on FP/FN/XP/XN
    Every group must hold at least one device."""
    lines = cells_text.splitlines()
    start = None
    for i, line in enumerate(lines):
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1].lower() == subckt:
            start = i
            break
    if start is None:
        raise MeasError(f"no .subckt {subckt} in the netlist")
    groups = {"sink": [], "pair": [], "src": [], "casc": []}
    ended = False
    for line in lines[start + 1:]:
        low = line.strip().lower()
        if low.startswith(".ends"):
            ended = True
            break
        if low.startswith(".subckt"):
            break
        m = _MOS.match(line)
        if not m:
            continue
        d, g, s = (m.group(k).lower() for k in ("d", "g", "s"))
        ds = {d, s}
        path = f"{inst}.{m.group('name').lower()}"
        nmos = m.group("model").endswith("nmos")
        if g in ("inp", "inn"):
            groups["pair"].append(path)
        elif nmos and g in ("vbcm", "cmc") and ds & {"fp", "fn"}:
            groups["sink"].append(path)
        elif not nmos and g == "ib" and ds & {"xp", "xn"}:
            groups["src"].append(path)
        elif g in ("vbnc", "vbpc") and ds & {"fp", "fn", "xp", "xn"}:
            groups["casc"].append(path)
    if not ended:
        raise MeasError(f".subckt {subckt} has no .ends")
    for name, members in groups.items():
        if not members:
            raise MeasError(f"no {name} device found in {subckt}")
    return groups
