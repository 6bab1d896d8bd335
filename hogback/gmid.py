"""Sizing tables from the kit: gm/ID sweeps of the core devices and an inverter's delay against load.

    python3 -m hogback.gmid [OUTDIR] [--corner tt]

For nfet_01v8, pfet_01v8 and pfet_01v8_lvt at a few lengths (W = 5 um, |VDS| = 0.9 V, VGS swept
0 to 1.8 V) it writes, per device and length, gm/ID, gm/gds, fT = gm / (2 pi Cgg) and ID/W against
VGS, and a summary at gm/ID = 5, 10, 15, 20 S/A. It also writes the 50% delay of an inverter
(Wn = 0.65, Wp = 1.3, L = 0.15 um) driving 2 to 50 fF, the table that the divider, PFD and VCO
buffers are sized from. Files land in OUTDIR (default build/tables); they are generated, not
committed. The kit's models come from $PDK_ROOT, as signoff loads them.
"""
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    # name: (polarity, lengths in um); pfet_01v8_lvt has no bin below L = 0.35 um
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
W_UM = 5.0
VDS = 0.9
GMID_POINTS = [5, 10, 15, 20]
INV_LOADS_FF = [2, 5, 10, 20, 50]
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


def kit_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    lib = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.exists():
        raise SystemExit(f"gmid: the kit's model library {lib} is missing")
    return lib


def run_ngspice(deck, folder):
    """Run one deck in folder; fail loudly on any ngspice error."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    if done.returncode != 0 or "Error" in log or "error:" in log:
        raise SystemExit(f"gmid: ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def sweep_device(device, pol, length, corner, folder):
    """gm, gds, id, cgg against |VGS| for one device at one length. Returns a numpy table."""
    inst = f"m.xm1.msky130_fd_pr__{device}"
    ad = 0.29 * W_UM
    pd = 2 * (W_UM + 0.29)
    sign = 1 if pol == "n" else -1
    deck = f"""* gm/ID sweep {device} L={length}
.lib {kit_lib()} {corner}
xm1 d g 0 0 sky130_fd_pr__{device} w={W_UM} l={length} ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}
vd d 0 {sign * VDS}
vg g 0 0
.control
save @{inst}[gm] @{inst}[gds] @{inst}[id] @{inst}[cgg]
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata sweep.txt @{inst}[gm] @{inst}[gds] @{inst}[id] @{inst}[cgg]
.endc
.end
"""
    run_ngspice(deck, folder)
    raw = np.loadtxt(folder / "sweep.txt")
    # wrdata writes (x, y) pairs for each vector
    vgs = np.abs(raw[:, 0])
    gm, gds, ids, cgg = (np.abs(raw[:, 2 * k + 1]) for k in range(4))
    if len(vgs) < 150:
        raise SystemExit(f"gmid: sweep of {device} L={length} is truncated ({len(vgs)} points)")
    return vgs, gm, gds, ids, cgg


def inverter_delays(corner, folder):
    """50% delay (mean of rise and fall) of a small inverter against load, from a transient."""
    loads = " ".join(f"{c}f" for c in INV_LOADS_FF)
    deck = f"""* inverter delay against load
.lib {kit_lib()} {corner}
.param cl=2f
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 100p 50p 50p 1n 2.2n)
* the input is shaped by an equal inverter, so the edge is a real one
xa1 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xa2 ina in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xn1 y ina 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 y ina vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
cl y 0 {{cl}}
.control
foreach c {loads}
  alterparam cl = $c
  reset
  tran 2p 3n
  meas tran tr trig v(ina) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  meas tran tf trig v(ina) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  echo "inv $c $&tr $&tf" >> delays.txt
end
.endc
.end
"""
    run_ngspice(deck, folder)
    rows = []
    for line in (folder / "delays.txt").read_text().split("\n"):
        words = line.split()
        if len(words) == 4 and words[0] == "inv":
            rows.append((float(words[1].rstrip("f")), float(words[2]), float(words[3])))
    if len(rows) != len(INV_LOADS_FF):
        raise SystemExit("gmid: the inverter delay run gave no complete table")
    return rows


def main(argv):
    out = Path(argv[0]) if argv and not argv[0].startswith("-") else Path("build/tables")
    corner = argv[argv.index("--corner") + 1] if "--corner" in argv else "tt"
    out.mkdir(parents=True, exist_ok=True)
    summary = []
    with tempfile.TemporaryDirectory() as tmp:
        for device, (pol, lengths) in DEVICES.items():
            for length in lengths:
                folder = Path(tmp, f"{device}_{length}")
                folder.mkdir()
                vgs, gm, gds, ids, cgg = sweep_device(device, pol, length, corner, folder)
                ok = ids > 1e-12
                gmid = np.where(ok, gm / np.maximum(ids, 1e-30), 0.0)
                with open(out / f"{device}_L{length}.csv", "w", newline="") as handle:
                    table = csv.writer(handle)
                    table.writerow(["# generated by hogback/gmid.py; do not edit"])
                    table.writerow(["vgs_v", "gm_over_id", "gm_over_gds", "ft_ghz", "id_per_w_ua_um"])
                    for k in range(len(vgs)):
                        if ok[k]:
                            table.writerow([f"{vgs[k]:.3f}", f"{gmid[k]:.3f}", f"{gm[k] / max(gds[k], 1e-30):.2f}",
                                            f"{gm[k] / (2 * math.pi * max(cgg[k], 1e-30)) / 1e9:.3f}", f"{ids[k] / W_UM * 1e6:.4f}"])
                # summary at fixed gm/ID on the strong-inversion side of the weak-inversion peak
                peak = int(np.argmax(gmid))
                for target in GMID_POINTS:
                    side = np.arange(peak, len(vgs))
                    k = side[np.argmin(np.abs(gmid[side] - target))]
                    if abs(gmid[k] - target) > 0.5:
                        continue
                    summary.append([device, length, target, f"{vgs[k]:.3f}", f"{ids[k] / W_UM * 1e6:.3f}",
                                    f"{gm[k] / gds[k]:.1f}", f"{gm[k] / (2 * math.pi * cgg[k]) / 1e9:.2f}"])
        folder = Path(tmp, "inverter")
        folder.mkdir()
        delays = inverter_delays(corner, folder)
    with open(out / "gmid_summary.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["# generated by hogback/gmid.py at corner " + corner + f", W = {W_UM} um, |VDS| = {VDS} V; do not edit"])
        table.writerow(["device", "l_um", "gm_over_id", "vgs_v", "id_per_w_ua_um", "gm_over_gds", "ft_ghz"])
        table.writerows(summary)
    with open(out / "inverter_delay.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["# generated by hogback/gmid.py at corner " + corner + ": inverter Wn 0.65, Wp 1.3, L 0.15 um; do not edit"])
        table.writerow(["load_ff", "tplh_ps", "tphl_ps"])
        table.writerows([[f"{c:g}", f"{tr * 1e12:.1f}", f"{tf * 1e12:.1f}"] for c, tr, tf in delays])
    print(f"gmid: wrote {len(summary)} summary rows and {len(delays)} inverter delays to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
