# Second review studies

A second review of the plan raised four cases, S1 to S4 of the Design review, section Cases of the second review. Cases S1 and S2 concern single devices and were simulated here, each on the smallest circuit that shows it. Cases S3 and S4 concern benches and a check that were not written when these studies ran, so they were answered with the rule that each must follow. For S4 a short geometry probe of the drawn ring was run as well.

| Study | Files | Command | Runs |
|---|---|---|---|
| offset sink unit mismatch (S1) | `studies/sink_unit_bias.sp`, `studies/sink_unit_mismatch.sp` | `python3 studies/run_second_review.py --only sink --work DIR` | 8 ngspice runs |
| booster tail (S2) | `studies/booster_tail.sp` | `python3 studies/run_second_review.py --only booster --work DIR` | 4 ngspice runs |
| ring layers (S4) | `studies/ring_layers.py` | `python3 studies/ring_layers.py build/gds/mirror_1x4.gds [--cut tap\|li1\|met1]` | KLayout only |

The runner writes each run into its own folder under DIR (default `build/studies`), with a `.spiceinit` that sets one thread and a `corner.spice` and `case.spice` that hold the kit corner, temperature, seed and sizes. It runs two ngspice processes at a time, stops on any ngspice error and writes the tables below to `DIR/results.md`. Without `--only` it runs both studies, which took 51 s of wall time on this machine. The figures below come from `python3 studies/run_second_review.py` at commit 083736a, and a second run at the same commit gave the same figures. The ring probe of S4 ran at the same commit.

## S1: offset sink unit mismatch

The kit switches mismatch on through its `tt_mm` section of `sky130.lib.spice`, which sets `MC_MM_SWITCH=1`. Each FET subcircuit then adds a threshold term of `sw_mm_vth0_<device> · AGAUSS(0,1,1) / sqrt(l·w·mult)`, drawn once for each instance. The coefficient is 5.456 mV·µm for nfet_01v8_lvt. For nfet_01v8 it is 3.356 mV·µm, which the model scales by a size factor (1.18 at 4 × 0.5 µm, 1.06 at 8 × 1 µm). The seed is set with `.option seed=1`, because `set rndseed` in `.spiceinit` did not make the draws repeat with this ngspice (45).

`sink_unit_bias.sp` finds, at tt and 20 °C without mismatch, the gate voltage at which one unit sinks 25 µA with its drain held at 0.2 V, and reads gm, Id and Vdsat from the model. `sink_unit_mismatch.sp` then holds 100 instances at that gate voltage and drain voltage under `tt_mm` and reads each drain current, so one run gives all 100 samples. The 0.2 V drain stands for IN at 0.25 V less the switch drop and lies above Vdsat in every case.

The step from code 7 to code 8 replaces seven units by eight others, so its deviation is the sum of 15 unit deviations, and its sigma in LSB is sqrt(15) times the unit's relative sigma. The 3σ step is 1 LSB less three times that.

| Device | W × L (µm) | Vgs (V) | gm/Id (1/V) | Vdsat (V) | Mean Id (µA) | σ of Id (%) | σVth implied (mV) | σ of step 7 to 8 (LSB) | 3σ step 7 to 8 (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 4 × 0.5 | 0.670 | 11.4 | 0.145 | 24.92 | 4.07 | 3.58 | 0.158 | 0.53 |
| nfet_01v8_lvt | 8 × 1 | 0.630 | 11.6 | 0.138 | 24.95 | 2.08 | 1.80 | 0.081 | 0.76 |
| nfet_01v8 | 4 × 0.5 | 0.784 | 10.9 | 0.143 | 25.10 | 2.84 | 2.61 | 0.110 | 0.67 |
| nfet_01v8 | 8 × 1 | 0.740 | 11.5 | 0.148 | 25.04 | 1.36 | 1.18 | 0.053 | 0.84 |

σVth implied is the current sigma divided by gm/Id. It lies 5 to 7 % under the kit's σVth for that size (the next table) in all four rows. The four runs share one seed and so one set of draws, which is why the shortfall is the same in each. A sigma taken from 100 samples has a standard error of about 7 %. The next table therefore repeats the step with the kit's own σVth and the gm/Id of the runs. It is arithmetic on those figures, not a further run.

| Device | W × L (µm) | Kit σVth (mV) | σ of Id (%) | 3σ step 7 to 8 (LSB) |
|---|---|---|---|---|
| nfet_01v8_lvt | 4 × 0.5 | 3.86 | 4.40 | 0.49 |
| nfet_01v8_lvt | 8 × 1 | 1.93 | 2.24 | 0.74 |
| nfet_01v8 | 4 × 0.5 | 2.80 | 3.05 | 0.65 |
| nfet_01v8 | 8 × 1 | 1.25 | 1.44 | 0.83 |

The review's case stands. A 4 × 0.5 µm nfet_01v8_lvt unit reaches 0.49 to 0.53 LSB at 3σ, which is at the 0.5 LSB limit with no margin, and a nominal dac bench reads about 1 LSB there at every corner. Its gm/Id is 11.4 per volt rather than the 13 the review assumed, so the review's 0.4 LSB is somewhat pessimistic. Two units meet the limit with margin. nfet_01v8 at 4 × 0.5 µm keeps the small unit and its drain capacitance and reaches 0.65 to 0.67 LSB, because its coefficient is about 40 % lower. nfet_01v8_lvt needs 8 × 1 µm, four times the area and twice the drain width on the switches, for 0.74 to 0.76 LSB. With nfet_01v8 the sink gate sits about 0.11 V higher (0.784 V against 0.670 V at tt), which costs compliance only at the IREF diode. Only tt at 20 °C was run. gm/Id generally falls with temperature, so the 20 °C corners are expected to set the spread, and ss at 20 °C was not run.

The rule for dac4 is that its unit is sized so that the dac bench, run with mismatch samples, keeps `step_min_lsb` at or above 0.5 LSB at 3σ, with room for the 11 % error of a 3σ taken from 40 samples. The bench should take its LSB as Iphoff at code 15 divided by 15, so that the error of the bit-0 unit does not scale every step.

## S2: booster tail and follower current sources

`booster_tail.sp` holds VIN at 0.25 V on the gate of a pfet_01v8_lvt follower (W = 10 µm, L = 0.35 µm, 20 µA from an ideal source at VDD, drain to ground). The follower drives the gate of one nfet_01v8_lvt pair device (W = 4 µm, L = 0.5 µm, body on ground, drain held at 0.6 V) whose source is fed by an ideal 15 µA sink, half of a 30 µA tail. The ideal sink lets the tail node go below ground, so the tail voltage is read even where a real tail source would have no room. The deck carries two copies, one with the follower's n-well on its source and one with it on VDD, because raising Vsg by body effect is the review's own remedy. The follower source room is VDD less the follower's source voltage, the room left for its current source.

| Corner | Temp (°C) | VDD (V) | Follower well | Vsg (V) | Vgs (V) | Tail (V) | Follower source room (V) |
|---|---|---|---|---|---|---|---|
| tt | 20 | 1.2 | on source | 0.460 | 0.635 | 0.074 | 0.490 |
| tt | 20 | 1.2 | on VDD | 0.525 | 0.645 | 0.130 | 0.425 |
| ss | 20 | 1.08 | on source | 0.555 | 0.673 | 0.132 | 0.275 |
| ss | 20 | 1.08 | on VDD | 0.594 | 0.679 | 0.166 | 0.236 |
| ff | 100 | 1.08 | on source | 0.247 | 0.553 | -0.056 | 0.583 |
| ff | 100 | 1.08 | on VDD | 0.323 | 0.565 | 0.008 | 0.507 |
| ff | 100 | 1.32 | on source | 0.247 | 0.553 | -0.056 | 0.823 |
| ff | 100 | 1.32 | on VDD | 0.351 | 0.569 | 0.032 | 0.719 |

The review's case stands and is worse at these sizes. The tail node is below ground at ff, 100 °C with the follower's well on its source, and 8 mV above it with the well on VDD. The review's 0.03 V used the plan's Vsg and Vgs at 350 µA in 80 µm devices, while a follower at 2 µA/µm has a lower Vsg. A tail source like the sink unit needs about 0.14 V (the Vdsat of the S1 runs at W/L = 8), and the tail falls short of that at tt as well. The follower source room at ss, 20 °C, 1.08 V is 0.275 V (0.236 V with the well on VDD), more than the review's 0.17 V for the same reason.

Raising the tail to 0.14 V at ff, 100 °C, 1.08 V needs 0.196 V more Vsg with the well on source, or 0.132 V more with it on VDD. If the same shift appeared at ss, the follower source room there would fall to 0.079 V or 0.104 V, too little for a PMOS current source. This is arithmetic on the table, not a run. An NMOS pair behind PMOS followers therefore does not fit both corners at VIN = 0.25 V with these densities. A PMOS pair on IN and VRI, the review's other remedy, has no NMOS tail. With pair devices of the follower's size and current, its tail source sits where the follower source sits here, with 0.236 to 0.275 V of room at ss, 20 °C, 1.08 V.

The rule is that the headroom bench prints a margin for the booster tail source and for each follower or input-pair current source, each against its device's saturation voltage, as binding rows at all 18 points.

## S3: offset code in the speed and headroom benches

No run was made. The specification states integral linearity, bandwidth, settling time and crosstalk with X0 X1 X2 X3 = 0110 (CMS Tracker Optical Readout Link Specification, Part 5.1, section 2.3, note 1), which is code 6 and Iphoff = 150 µA. The rule is that every bench that sets Ipheff names its code and drives Iph = Iphoff + Ipheff, with Iphoff taken at the same corner and supply rather than its nominal value.

| Bench | Code | Iph for Ipheff -150 to +150 µA at nominal Iphunit |
|---|---|---|
| ac, step, inl, xtalk | 6 (0110), as the specification states | 0 to 300 µA |
| headroom | 6 and 15 (1111) | 0 to 300 µA, and 225 to 525 µA |
| step, project row | 15, all sinks on and the most capacitance on IN | 225 to 525 µA |

Code 0 is not used for these benches, because it reaches Ipheff = -150 µA only with current drawn out of IN, which a photodiode cannot give. The review's suggestion of codes 0 and 15 is taken for code 15 only.

## S4: ring check per layer

The plan's check takes tap diffusion, its implant and met1 together as one polygon. `studies/ring_layers.py` merges each layer of the ring cell alone, then the three together as the plan describes, and optionally first cuts a 0.1 µm slice across the ring at x = 0 from one layer. It read `build/gds/mirror_1x4.gds` as built by `make layout`.

| Ring of mirror_1x4 | Tap within psdm | li1 | met1 | Tap, psdm and met1 merged |
|---|---|---|---|---|
| as drawn | 1 polygon, 1 hole | 1 polygon, 1 hole | 1 polygon, 1 hole | 1 polygon, 1 hole |
| tap cut (`--cut tap`) | 2 polygons, no hole | 1 polygon, 1 hole | 1 polygon, 1 hole | 1 polygon, 1 hole |
| li1 cut (`--cut li1`) | 1 polygon, 1 hole | 2 polygons, no hole | 1 polygon, 1 hole | 1 polygon, 1 hole |
| met1 cut (`--cut met1`) | 1 polygon, 1 hole | 1 polygon, 1 hole | 2 polygons, no hole | 1 polygon, 1 hole |

The merged reading passes a ring cut in any single layer, so the review's case stands. The drawn ring is already closed on each layer alone, so the stricter rule costs mirror_1x4 nothing. The rule is that each named ring is one polygon with one hole on each of tap diffusion within psdm, li1 and met1 taken separately, and that the hole holds every device of the arrays it was drawn around. The check's tests hold one ring cut in each layer alone, and the `broken_ring` fault cuts the tap diffusion and its contacts while leaving li1 and met1 whole.

## Not run

When these studies ran, the dac bench, the headroom bench and the ring check did not exist. They were written afterwards, and the Design review names the rows and tests that now cover each case. The rule of S1 runs as the row offset_monotonic_mismatch, whose figures stand in the rx_channel operating point, section Offset sink. The sink unit was simulated only at tt and 20 °C. The booster figures are single devices with ideal current sources, without the PMOS load, the tail source device or the loop around them. In the ss run the kit's model check warned that Eta0 of nfet_01v8_lvt is negative, and the run went on to its operating point.
