"""The project's own rules for its hand-written subcircuits in ip/ (not sign-off's checks):
kit devices only, junction areas on every MOS, kit length and width minima, no m= on a
subcircuit of the project, one block a file named as the file, and only estimated wire loads
(instances named CW...) as plain capacitors."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
IP = sorted((ROOT / "ip").glob("*.sp"))
KIT_SUBCKTS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim",
               "rppd", "rhigh"}


def logical_lines(path):
    """Netlist lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def own_subckts():
    names = set()
    for p in IP:
        for line in logical_lines(p):
            if line.lower().startswith(".subckt"):
                names.add(line.split()[1].lower())
    return names


def instances(path):
    for line in logical_lines(path):
        if line[0] in ".":
            continue
        yield line


def params(line):
    return dict((k.lower(), v) for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", line))


def si(value):
    m = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumk]?)", value.lower())
    assert m, f"cannot read value {value}"
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def test_there_are_blocks():
    assert len(IP) >= 10


@pytest.mark.parametrize("path", IP, ids=[p.stem for p in IP])
def test_file_defines_its_block(path):
    subckts = [ln.split()[1] for ln in logical_lines(path) if ln.lower().startswith(".subckt")]
    assert path.stem in subckts


@pytest.mark.parametrize("path", IP, ids=[p.stem for p in IP])
def test_only_kit_devices_and_wire_loads(path):
    own = own_subckts()
    for line in instances(path):
        name = line.split()[0]
        kind = name[0].upper()
        if kind == "X":
            tokens = [t for t in line.split()[1:] if "=" not in t]
            model = tokens[-1].lower()
            assert model in KIT_SUBCKTS or model in own, f"{path.name}: {name} is a {model}"
        elif kind == "C":
            assert name.upper().startswith("CW"), f"{path.name}: {name}: a plain C must be a wire load CW..."
        else:
            assert False, f"{path.name}: {name}: no ideal element inside a block"


@pytest.mark.parametrize("path", IP, ids=[p.stem for p in IP])
def test_mos_sizes_and_junctions(path):
    for line in instances(path):
        if not line.upper().startswith("X"):
            continue
        tokens = [t for t in line.split()[1:] if "=" not in t]
        model = tokens[-1].lower()
        if not model.startswith("sg13_"):
            continue
        p = params(line)
        for key in ("w", "l", "as", "ad", "ps", "pd"):
            assert key in p, f"{path.name}: {line.split()[0]} has no {key}"
        w, l = si(p["w"]), si(p["l"])
        lmin = {"sg13_hv_nmos": 0.45e-6, "sg13_hv_pmos": 0.40e-6}.get(model, 0.13e-6)
        assert l >= lmin * 0.999, f"{path.name}: {line.split()[0]} L = {p['l']}"
        assert w >= 0.15e-6 * 0.999, f"{path.name}: {line.split()[0]} W = {p['w']}"
        if model.startswith("sg13_hv"):
            assert w >= 0.30e-6 * 0.999, f"{path.name}: {line.split()[0]} W = {p['w']}"
        assert si(p["as"]) > 0 and si(p["ad"]) > 0 and si(p["ps"]) > 0 and si(p["pd"]) > 0


@pytest.mark.parametrize("path", IP, ids=[p.stem for p in IP])
def test_no_m_on_own_subcircuits(path):
    own = own_subckts()
    for line in instances(path):
        if not line.upper().startswith("X"):
            continue
        tokens = [t for t in line.split()[1:] if "=" not in t]
        if tokens[-1].lower() in own:
            assert "m" not in params(line), f"{path.name}: {line.split()[0]} has m="


@pytest.mark.parametrize("path", IP, ids=[p.stem for p in IP])
def test_cmim_sides(path):
    for line in instances(path):
        if line.split()[-3:] and "cap_cmim" in line.lower().split():
            p = params(line)
            assert si(p["w"]) >= 1.14e-6 and si(p["l"]) >= 1.14e-6, line


# ---- each post script's record length against its deck's (design review R21) ----

def _deck_param(deck, name):
    m = re.search(rf"^\.param\b.*\b{name}=([0-9.]+)", (ROOT / deck).read_text(), re.M)
    assert m, f"{deck} sets no .param {name}"
    return float(m.group(1))


def _module_const(script, name):
    m = re.search(rf"^{name} = ([0-9.e-]+)", (ROOT / script).read_text(), re.M)
    assert m, f"{script} has no {name}"
    return float(m.group(1))


def _post_arg(bench, arg):
    text = (ROOT / "signoff" / "anchorzero.toml").read_text()
    m = re.search(rf'name = "{bench}"\ndeck = "[^"]+"\npost = "([^"]+)"', text)
    assert m, f"no post command for {bench}"
    words = m.group(1).split()
    return float(words[words.index(arg) + 1])


@pytest.mark.parametrize("bench", ["mod_dc", "mod_fs"])
def test_mod_post_cycles_are_the_decks(bench):
    assert _post_arg(bench, "--ncyc") == _deck_param(f"benches/{bench}.sp", "ncyc")


def test_model_replay_cycles_are_the_decks():
    assert _module_const("benches/model_replay.py", "NCYC") == \
        _deck_param("benches/model_replay.sp", "ncyc")


def test_startup_post_stop_is_the_decks():
    m = re.search(r"^\.tran 2n ([0-9.]+)u\s*$", (ROOT / "benches/startup.sp").read_text(), re.M)
    assert m and float(m.group(1)) * 1e-6 == pytest.approx(
        _module_const("benches/startup_post.py", "T_STOP"))


def test_trim_post_stop_is_the_decks():
    m = re.search(r"^\.tran 2n \{([0-9.]+)\*tck\}", (ROOT / "benches/trim.sp").read_text(), re.M)
    assert m and float(m.group(1)) == _module_const("benches/trim_post.py", "NCYC_RUN")


def test_coef_post_window_is_the_decks():
    text = (ROOT / "benches/int2_coef.sp").read_text()
    m = re.search(r"^\.tran 2n \{([0-9]+)\*tck\+0\.2\*tck\}", text, re.M)
    assert m and float(m.group(1)) == 2 * _post_arg("int2_coef", "--window")
