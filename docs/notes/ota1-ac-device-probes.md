# ota1_ac: device-current probes inside ota1 void the run on its extracted netlist

Seen: `signoff sim signoff/anchorzero.toml ota1_ac --corner tt` with ota1 drawn (its layout
key set) stopped with "s_ib_ua equals what?" and "s_itail_ua equals what?": no figure at all.
Cause: the deck then read @n.xota.xmt.nsg13_hv_pmos[ids] and @n.xota.xmb0...; the extracted
netlist is flat and renumbers its devices (signoff help spec: such probes need --schematic),
so the vectors did not exist and every figure that followed failed with them.
Fix: the deck reads the reference current from the bias block's devices (a cell without a
layout, so its names stay) and no longer probes inside ota1; the same command then ran on the
extracted ota1 and cmfb (dc_gain_db 87.38 at tt). A bench that probes a device inside a drawn
cell (ota1, cmfb, int1_sc) must read it from a --schematic run.
