#!/usr/bin/env python3
# pdown_blocks bench: each core block's supply current with EN low, at the corner.
# The drawn core is extracted flat, with one VDD, so this split comes from the four
# blocks' schematics; the pdown row itself is judged on the extracted core (pdown bench).
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from ac import printed, run_deck  # noqa: E402

BLOCKS = ("splitter", "pseudores", "ota", "follower")

DECK = """* pdown_blocks: EN low, each block of the core on its own supply
.include {header}
.include {netlist}
.include {root}/cells/hpf_splitter.spice
.include {root}/cells/hpf_pseudores.spice
.include {root}/cells/hpf_ota.spice
.include {root}/cells/hpf_follower.spice
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-8 trtol=1

vdd vdd 0 {{vdd}}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k
ren en 0 1k
vlow low 0 0
vin insrc 0 0.35
rin insrc in 1k

vsplit vdd vdd_split 0
vres vdd vdd_res 0
vota vdd vdd_ota 0
vfol vdd vdd_fol 0

* the core's instances of cells/hpf_core.spice, each on its own supply; BR low
xsplit vdd_split 0 iref en low low low low ig vn vp vpc vnb vnbc hpf_splitter
xres   out vb ig vg vdd_res 0 vnb en hpf_pseudores
xota   vdd_ota 0 vcm vb gf vp vpc vnb vnbc en hpf_ota
xfol   vdd_fol 0 gf vb vnb en hpf_follower
xboost out vb low low vnb 0 hpf_boost
xcin out in cap_cmim w=115.5u l=115.5u
cload out 0 200f

.tran 0.1u 60u

.control
* with EN low most nodes hang on leakage, so the operating point falls back on a long
* pseudo-transient, as in the pdown bench
optran 1 1 1 100n 300u 0
run
meas tran splitter_avg avg i(vsplit) from=20u to=60u
meas tran pseudores_avg avg i(vres) from=20u to=60u
meas tran ota_avg avg i(vota) from=20u to=60u
meas tran follower_avg avg i(vfol) from=20u to=60u
let pdown_splitter_na = 1e9 * splitter_avg
let pdown_pseudores_na = 1e9 * pseudores_avg
let pdown_ota_na = 1e9 * ota_avg
let pdown_follower_na = 1e9 * follower_avg
print pdown_splitter_na pdown_pseudores_na pdown_ota_na pdown_follower_na
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "pdown_blocks.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT))
    done, log = run_deck(deck)
    names = [f"pdown_{block}_na" for block in BLOCKS]
    values = printed(done.stdout, log.name, names)
    for name in names:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    main()
