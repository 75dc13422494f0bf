# Ring phase noise and edge noise

The ring's phase noise and the edge-time noise of the phase buffer, divider, reference receiver and detector are estimates built from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here comes from a noise transient. `bench/noise.py` computes them at the 800 MHz lock point (N = 8) and hands them to the loop model through `edge_noise`, which the `blocks` bench calls. The math is in `hebe/isf.py`, with its known-answer tests in `tests/test_isf.py`.

The runs below are `main()` of `bench/noise.py` on commit "Noise bench: ring impulse sensitivity from charge kicks, device noise at frozen bias points, and edge-time noise of buffer, divider, receiver and detector for the loop model", one corner at a time, with the header and cell netlist that signoff builds for the `blocks` bench. The later commits of `bench/noise.py` up to "Noise bench: read each bias point's node and tail tables once" gave the same figures at tt to the last digit printed. The ring, buffers, divider and receiver are schematics, and the detector and pump are their netlists extracted from layout. Band and vctrl are those of the model at each corner: the band from `calibrate_all` on `model/params/{corner}.toml` and vctrl from `lock_control` at N = 8.

## Impulse sensitivity of the ring

The deck is the ring with its eight buffers, each buffer loaded by the mux-input equivalent and 3 fF on its tap, as in the tuning deck of the `blocks` bench. vctrl and the band lines are driven through 1 kohm, vctrl with 2 pF beside it. Every run uses `method=trap` with a 200-step cycle and starts from one differential wavefront.

One transient holds 32 charge kicks into ring node n0, four cycles apart, each 1/32 of a cycle later in its own cycle than the one before. A kick is a current pulse of 2 ps rise, 6 ps flat top and 2 ps fall. Each kick's time shift is read against an undisturbed clock whose period is taken from the cycles before the first kick. The shift is the mean residual of the n0 crossings (0.9 V, rising and falling read apart and averaged) from 1.6 to 3.8 cycles after the kick, less the mean over the 2.2 cycles before it. The residuals settle on the first crossing after a kick, and the rising and falling reads agree to 5 fs rms against shifts of 400 to 840 fs. The phase change per unit charge is dphi/dq = -2 pi shift / (T q), and Gamma = qmax dphi/dq. The phase of each kick is its time after the last rising crossing of n0, over the period.

Two such runs use kicks of 1% and 2% of qmax. The bench fails when the rms difference of the two ISFs exceeds 10% of Gamma_rms, and it uses the 2% run. A third run kicks the shared source node of the ring nfets (the tail node, `xvco.vsn`) with 10 fC.

qmax is the integral of C dv over n0's swing, with C read from n0's admittance at 1 GHz at the 16 bias points below. It only scales Gamma, since the phase noise uses dphi/dq directly.

At tt, Gamma peaks at +0.54 on the rising crossing of n0 and at -0.69 on its falling crossing, is near zero while n0 is high (held by the pfet at the rail), and stays between -0.12 and -0.24 while n0 is low. The low level is soft because the ring nfets reach ground through the starved tail near 0.22 V. The tail node's sensitivity is -1.0e12 to -1.3e12 rad/C, nearly flat with an eight-fold ripple, against a peak of 5.7e12 rad/C on n0.

## Device noise at bias points

A first transient of 31 cycles, with every node saved, gives the node voltages at 16 points evenly spaced across one cycle of n0. At each point the deck is frozen: every node is held at its voltage by a source of its own, and every bench source is set to its value at that instant, so each device sits at the operating point it had in the transient. The bottom plates of the bank capacitors are left to the circuit, because a held plate shorts the loop that a hold nfet's noise runs round (the failure note "Held bank plates inflated the ring node's charge swing and noise"). `.noise` (default solver) then reads the current into the holding sources of n0 and of the tail node, through a 1-ohm current-controlled probe, from 10 kHz to 10 GHz at five points a decade. The noise of each device is taken apart from ngspice's generators: the `1overf` generator is its flicker part, fitted as F / f on log scales over 100 kHz to 50 MHz, and every other generator is its thermal part, averaged over 100 MHz to 3 GHz.

This is a quasi-static estimate. The noise a device injects at an instant is that of a DC point with the same terminal voltages, holding the neighbouring nodes counts no noise through the coupling capacitances, and the kit's flicker exponent is not exactly 1, so F / f is matched to the model's slope over the jitter band only.

## Combining the sources

For each kind of device the white coefficient of one node is the cycle mean of (dphi/dq)^2 S_i over (2 pi)^2, with the noise read at the kick phases between the bias points. The flicker coefficient of each device is the square of the cycle mean of dphi/dq x sqrt(F) over (2 pi)^2, and devices add in power, because one device's flicker follows its bias over the cycle while different devices are independent. Summing the devices of a node first would let the pfet's and nfet's flicker cancel between the rising and falling lobes of Gamma.

The eight ring nodes are alike by symmetry and each has its own devices, so a node's coefficients are multiplied by 8. The ring nfets and latch nfets take their noise from their node and give it to the tail node, so they act through dphi/dq of n0 less that of the tail node. The tail devices (the starving nfet `xmctl` and the floor nfet `xmfix`) act through the tail node's sensitivity, once. Sphi(f) = white / f^2 + flicker / f^3 and L(f) = Sphi(f) / 2.

The effective Gamma of the interface (`vco_isf_rms`, `vco_isf_dc`) is Gamma x alpha at n0, with alpha the square root of the node's white noise over its peak.

## Check against a seeded noise transient

`python3 bench/noise.py --seeded` at tt (band 13, vctrl 0.8075 V) drove n0 with a white current of its own in the transient: a new normal sample of 50 uA rms every 10 ps, seeds 1, 2 and 3, so a single-sided PSD of 5e-20 A^2/Hz, far above the devices' own. Over 400 cycles after 25 of settling, the variance of the n0 crossing times grows with the lag (5 to 40 cycles) by 5.38e-15, 7.62e-15 and 4.87e-15 s^2 per second in the three runs. The ISF of the same run predicts (T / 2 pi)^2 (dphi/dq)_rms^2 PSD / 2 = 5.32e-15 s^2/s, so the mean of the three is 1.12 times the prediction, within their spread. The injected current is stationary, so this checks the kicks, the ISF and the conversion of a white current to phase, not the noise read at the bias points.

## Edges of the driven blocks

Each block's output edge is followed back through the nodes that switch on its path, and each node's own noise current moves its crossing. The circuit is frozen as above at the instant each node crosses half the supply, and the short-circuit noise current S_i (thermal and flicker apart) and the node capacitance C are read there. With the slew s at the crossing, the node integrates its noise over tau = (vdd / 2) / s, and the crossing moves by that charge over C s. For white noise every edge is independent, with sigma^2 = S_i tau / (2 (C s)^2), so St = 2 sigma^2 / f_edge. A flicker current moves every edge alike, so St = F (tau / (C s))^2 / f. The nodes of a path add.

| Block | Deck | Path nodes | Edge rate |
|---|---|---|---|
| buffer | the ring deck above | ph0 rising | 800 MHz |
| receiver | the detector bench's deck (receiver, divider, detector, pump load) | `xrx.mid`, fref rising | 100 MHz |
| divider | same | clk (a tap-sized inverter driven by an 80 ps pulse), `xdiv.ck`, `xdiv.s4b`, fdiv rising | 100 MHz |
| detector | same | the detector nodes that cross between fref and up (`bref`), up rising, and likewise `bdiv` and dn | 100 MHz, up and dn added |

The ring node that drives a buffer is counted in the ring's figure only. In the detector bench's deck the divider's clock comes from one tap-sized inverter in place of the buffer's two-stage tap, so the first tap stage is not counted.

## Results

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl (V) | 13, 0.8075 | 15, 0.8516 | 9, 0.8812 |
| ring frequency in the ISF run (MHz) | 801.44 | 800.64 | 800.72 |
| Gamma_rms, Gamma_dc | 0.282, -0.071 | 0.269, -0.065 | 0.284, -0.052 |
| effective Gamma_rms, Gamma_dc | 0.195, -0.049 | 0.190, -0.048 | 0.196, -0.017 |
| qmax (fC) | 121.5 | 93.2 | 169.1 |
| kick linearity, 1% against 2% of qmax | 2.8% | 4.0% | 3.7% |
| white coefficient (rad^2 Hz) | 45.8 | 66.5 | 36.5 |
| flicker coefficient (rad^2 Hz^2) | 2.00e8 | 2.37e8 | 1.60e8 |
| 1/f^3 corner (MHz) | 4.36 | 3.56 | 4.37 |
| L(1 MHz) (dBc/Hz) | -99.1 | -98.2 | -100.1 |
| free-running ring, jitter 100 kHz to 50 MHz (ps) | 20.3 | 22.2 | 18.1 |
| ring's share in the closed loop (ps) | 2.29 | 3.19 | 2.46 |
| wall time of `main()` (s) | 150 | 136 | 204 |

The ring's share in the closed loop is the free-running Sphi passed through |1 / (1 + G)|^2 of the model at the calibrated band and trim of N = 8 and integrated from 100 kHz to 50 MHz (model, on the figures above). The wall times are with two threads at tt and ss_hot and one at ff_cold, each beside other runs on the machine. Inside one run of `signoff sim signoff/pll.toml blocks --corner tt` the same figures came out, and the noise part took 2.4 minutes of the bench's 9.5 on its two threads.

Shares of the ring's coefficients by kind of device, in percent of white and of flicker:

| Device | tt white | tt flicker | ss_hot white | ss_hot flicker | ff_cold white | ff_cold flicker |
|---|---|---|---|---|---|---|
| ring nfet `xmn` (3/0.15) | 14.6 | 73.2 | 18.2 | 78.3 | 10.8 | 82.3 |
| ring pfet `xmp` (6/0.15) | 38.9 | 1.4 | 34.2 | 1.5 | 54.0 | 1.3 |
| latch nfet `xln` (3.75/0.15) | 21.4 | 6.6 | 22.7 | 6.4 | 15.3 | 8.4 |
| latch pfet `xlp` (3/0.15) | 16.0 | 0.0 | 16.4 | 0.0 | 15.9 | 0.0 |
| floor nfet `xmfix` (3/0.15) | 3.7 | 17.7 | 3.2 | 12.6 | 1.5 | 6.9 |
| starving nfet `xmctl` (lvt 16/0.35) | 5.1 | 1.1 | 5.2 | 1.3 | 2.4 | 1.1 |

Flicker noise of the minimum-length ring nfets sets the ring's phase noise at offsets below about 4 MHz, and the floor nfet of the tail is next. The pfets' flicker hardly reaches the phase, because they conduct while Gamma is near zero. Thermal noise is shared by the pfets and nfets.

Edge-time noise (white St in s^2/Hz, flicker coefficient in s^2):

| Block | tt white | tt flicker | ss_hot white | ss_hot flicker | ff_cold white | ff_cold flicker |
|---|---|---|---|---|---|---|
| buffer (800 MHz) | 2.40e-35 | 2.34e-30 | 3.01e-35 | 3.18e-30 | 3.16e-35 | 1.07e-30 |
| receiver (100 MHz) | 1.30e-34 | 4.49e-29 | 1.55e-34 | 3.36e-29 | 1.81e-34 | 3.71e-29 |
| divider (100 MHz) | 4.85e-34 | 1.66e-28 | 9.89e-34 | 4.40e-28 | 7.20e-34 | 1.06e-28 |
| detector (100 MHz) | 4.41e-34 | 6.64e-29 | 7.09e-34 | 2.18e-28 | 6.91e-34 | 2.17e-29 |

Per node the white sigma is 31 to 152 fs an edge. Through the model's loop at each corner these give 0.03 ps (receiver), 0.06 to 0.08 ps (divider), 0.05 to 0.06 ps (detector) and 0.035 to 0.040 ps (buffer), so the ring's share is nearly all of the jitter from these sources. The pump and R1 are estimated elsewhere and are not in these figures.
