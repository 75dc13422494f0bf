import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hebe import measure, sim  # noqa: E402

RELEASE = 10e-9
# the slowest setting at ss runs near 200 MHz, so 100 ns after release holds twice LEAST_CYCLES
STOP = 110e-9
LEAST_CYCLES = 10
PAIRS_HIGH = (0, 2)


def deck(vdd):
    latched = " ".join(f"v(r{k})={vdd if k % 4 in PAIRS_HIGH else 0:g}" for k in range(8))
    buffers = "\n".join(f"xbuf{k} r{k} ph{k} tap{k} vdda 0 pll_buf\nxmux{k} ph{k} vload 0 mux_inputs" for k in range(8))
    return f"""* ring started in its common-mode latched state
{sim.includes("bench/loads.spice")}
vdda vdda 0 {vdd:g}
vload vload 0 {vdd:g}

* slowest setting: band 0, vctrl 50 mV under the ladder's vc_lo
vset vset 0 {0.30 * vdd - 0.05:.4f}
rset vset vctrl 1k
cset vctrl 0 2p
vband band 0 0
rband0 band band0 1k
rband1 band band1 1k
rband2 band band2 1k
rband3 band band3 1k

xvco vctrl band0 band1 band2 band3 r0 r1 r2 r3 r4 r5 r6 r7 vdda 0 pll_vco
{buffers}

* both nodes of every pair equal, 11 00 11 00 around the ring
.ic {latched}
.save v(r0) v(r4)
.tran 20p {STOP:g} 0 20p
.end
"""


def main():
    vdd = sim.corner()["vdd"]
    _, wave = sim.run(deck(vdd), "latch")
    differential = wave["v(r0)"] - wave["v(r4)"]
    edges = measure.crossings(wave["time"], differential, 0.0)
    cycles = int((edges > RELEASE).sum())
    print(f"ring_cycles = {cycles}")
    print(f"ring_starts = {int(cycles >= LEAST_CYCLES)}")


if __name__ == "__main__":
    main()
