# Output mirror unit study

The channel's output mirror is a 1:4 Mirror of nfet_01v8_lvt units. It was 80/0.5 (W/L in µm, eight fingers of 10 µm) when this study began, and the channel took 120/1.1 from it. Its A unit carries the folded current and its four B units drive OUT, with both drains held near 0.3 V by low-voltage cascodes. The gain mismatch row is the 3σ of 200·(G1 − G2)/(G1 + G2) between two channels, and its design target is 2.3 %. This study measures the spread of the mirror's incremental ratio dIout/dIin with the kit's mismatch models for a set of candidate units, and names the unit that meets the target.

`python3 studies/run_mirror_unit.py` wrote every table below at commit 1302f34, with seed 1 and 200 mirrors a run, and the tables were recorded at commit 8c88287. The script has changed since only in how it finds the kit's model library (commit a059153), and the study was not run again. It made 216 ngspice runs, four at a time, in 19 minutes of wall time on this machine while other runs shared the cores, and it leaves each run's folder and `results.md` under `build/studies/mirror_unit`, or under the folder that `--work` names.

## Bench

`studies/mirror_unit_mismatch.sp` holds the mirrors side by side, so that one model load serves every sample. For each run the runner writes the kit section and temperature (`corner.spice`), the unit size, A current and drain voltage (`case.spice`), and one instance line for each mirror (`samples.spice`). An ideal current feeds each A unit, and an ideal loop on the common gate holds the A drain at the given voltage. Sources at the same voltage hold the four B drains and sense their currents. After `.op`, an `.ac` at 1 kHz with 1 A of signal into every A unit gives each mirror's incremental ratio as the sum of its B currents.

The kit's `tt_mm`, `ss_mm` and `ff_mm` sections draw one threshold term for each device instance, with σVth = 5.456 mV·µm / √(W·L) for nfet_01v8_lvt. The kit has no other mismatch term for this device, and the deck holds no resistor or capacitor, so the passive corners of ss and ff do not enter. Each point also runs once with the `tt`, `ss` or `ff` section and a single mirror. That run gives the A unit's operating point, the nominal ratio, and the gate capacitance of the five units from the current that the loop drives into the gate at 1 kHz.

The kit's ss parameters give the L = 0.5 µm bin of nfet_01v8_lvt a slightly negative Eta0, and BSIM4 warns about it once for every instance. The runner lets that warning pass and stops on any other warning or error.

| Figure | Definition |
|---|---|
| σ 1:4 | standard deviation of the incremental ratio over the mirrors of a run, in percent of its mean |
| pair 3σ | 3·√2·σ 1:4, the 3σ of the gain mismatch between two channels |
| σ unit gm | σ of one unit's incremental current in percent, from the spread of each mirror's four B units about their own mean, with three degrees of freedom a mirror |
| σ unit Id, σ 1:4 dc | the same for the unit's drain current and for the ratio Iout/Iin at the operating point |
| pair 3σ at the kit's σVth | 3·√2·1.118·σ unit gm, scaled by the kit's σVth over the σVth that the run drew, which is σ unit Id divided by gm/Id |

## Operating points

The currents and drain voltages at the ends of the range are the A unit's current and NA from `signoff sim signoff/channel.toml headroom --schematic --corner C --at temp=T --at vdd=V` at each locked corner as it stands (tt at 20 °C and 1.2 V, ss at 20 °C and 1.08 V, ff at 100 °C and 1.32 V), with the 80/0.5 unit, before the study's first commit (89e80e3). They are read at Ipheff of −150 and +150 µA with offset code 0110. The B drains are held at NA as well. The middle, at Ipheff = 0 where the pair bench measures, lies halfway between the ends, because the A current is linear in Ipheff.

| Corner | Temperature | A current low, middle, high | A drain low, middle, high |
|---|---|---|---|
| tt | 20 °C | 230.7, 379.1, 527.5 µA | 0.3136, 0.2888, 0.2639 V |
| ss | 20 °C | 178.0, 325.2, 472.5 µA | 0.3066, 0.2787, 0.2508 V |
| ff | 100 °C | 338.7, 487.2, 635.8 µA | 0.2927, 0.2689, 0.2450 V |

## Results

The gate capacitance and gm are those of the tt low end, where the mirror pole at D1 is lowest. Vgs and the saturation margin are those of the highest current at each corner.

| Unit W/L (µm) | Fingers | Area (µm²) | C of five units | C to 80/0.5 | gm of A | Vgs at highest current tt, ss, ff | Least Vds − Vdsat |
|---|---|---|---|---|---|---|---|
| 80/0.5 | 8 | 40 | 1.18 pF | 1.00 | 3.67 mS | 0.663, 0.680, 0.634 V | 55 mV at ff |
| 80/1.1 | 8 | 88 | 2.54 pF | 2.15 | 2.74 mS | 0.710, 0.720, 0.716 V | −21 mV at ff |
| 80/1.3 | 8 | 104 | 3.00 pF | 2.54 | 2.54 mS | 0.726, 0.734, 0.744 V | −42 mV at ff |
| 170/0.5 | 17 | 85 | 2.42 pF | 2.05 | 4.42 mS | 0.607, 0.625, 0.563 V | 103 mV at ff |
| 220/0.5 | 22 | 110 | 3.09 pF | 2.61 | 4.64 mS | 0.591, 0.609, 0.543 V | 116 mV at ff |
| 120/0.75 | 12 | 90 | 2.55 pF | 2.16 | 3.65 mS | 0.643, 0.657, 0.616 V | 57 mV at ff |
| 120/0.9 | 12 | 108 | 3.05 pF | 2.58 | 3.44 mS | 0.652, 0.665, 0.631 V | 42 mV at ff |
| 120/1.1 | 8 | 132 | 3.73 pF | 3.16 | 3.21 mS | 0.663, 0.675, 0.649 V | 25 mV at ff |
| 160/1.05 | 16 | 168 | 4.66 pF | 3.95 | 3.59 mS | 0.634, 0.647, 0.609 V | 54 mV at ff |
| 160/1.1 | 16 | 176 | 4.88 pF | 4.13 | 3.53 mS | 0.636, 0.648, 0.612 V | 51 mV at ff |
| 170/1.15 | 17 | 195.5 | 5.41 pF | 4.58 | 3.55 mS | 0.633, 0.645, 0.608 V | 52 mV at ff |
| 180/1.2 | 18 | 216 | 5.96 pF | 5.04 | 3.56 mS | 0.629, 0.642, 0.605 V | 54 mV at ff |

The second table gives the largest pair 3σ over the three corners, at the two ends and in the middle, and the point where it occurs.

| Unit W/L (µm) | Pair 3σ at the ends | The same at the kit's σVth | Pair 3σ in the middle | The same at the kit's σVth |
|---|---|---|---|---|
| 80/0.5 | 4.53 % at ss low | 5.09 % at ss low | 3.23 % at ss | 3.64 % at ss |
| 80/1.1 | 2.01 % at ss low | 2.23 % at ss low | 1.33 % at ss | 1.47 % at ss |
| 80/1.3 | 1.67 % at ss low | 1.85 % at ss low | 1.09 % at ss | 1.21 % at ss |
| 170/0.5 | 4.14 % at ss low | 4.65 % at ss low | 3.31 % at ss | 3.72 % at ss |
| 220/0.5 | 3.91 % at ss low | 4.39 % at ss low | 3.23 % at ss | 3.63 % at ss |
| 120/0.75 | 3.01 % at ss low | 3.36 % at ss low | 2.18 % at ss | 2.43 % at ss |
| 120/0.9 | 2.52 % at ss low | 2.82 % at ss low | 1.79 % at ss | 2.00 % at ss |
| 120/1.1 | 2.07 % at ss low | 2.30 % at ss low | 1.44 % at ss | 1.60 % at ss |
| 160/1.05 | 2.16 % at ss low | 2.40 % at ss low | 1.57 % at ss | 1.74 % at ss |
| 160/1.1 | 2.06 % at ss low | 2.30 % at ss low | 1.49 % at ss | 1.66 % at ss |
| 170/1.15 | 1.97 % at ss low | 2.19 % at ss low | 1.43 % at ss | 1.59 % at ss |
| 180/1.2 | 1.89 % at ss low | 2.10 % at ss low | 1.37 % at ss | 1.52 % at ss |

The incremental figures of every point follow, in percent.

| Unit W/L (µm) | Corner | σ unit gm low | σ 1:4 low | σ unit gm middle | σ 1:4 middle | σ unit gm high | σ 1:4 high |
|---|---|---|---|---|---|---|---|
| 80/0.5 | tt | 0.926 | 0.949 | 0.685 | 0.702 | 0.529 | 0.542 |
| 80/0.5 | ss | 1.042 | 1.067 | 0.745 | 0.762 | 0.562 | 0.575 |
| 80/0.5 | ff | 0.649 | 0.665 | 0.479 | 0.491 | 0.339 | 0.347 |
| 80/1.1 | tt | 0.398 | 0.407 | 0.279 | 0.285 | 0.201 | 0.205 |
| 80/1.1 | ss | 0.463 | 0.474 | 0.306 | 0.314 | 0.211 | 0.216 |
| 80/1.1 | ff | 0.238 | 0.244 | 0.138 | 0.141 | 0.052 | 0.053 |
| 80/1.3 | tt | 0.329 | 0.337 | 0.229 | 0.234 | 0.159 | 0.162 |
| 80/1.3 | ss | 0.385 | 0.394 | 0.252 | 0.258 | 0.166 | 0.170 |
| 80/1.3 | ff | 0.187 | 0.192 | 0.096 | 0.098 | 0.030 | 0.031 |
| 170/0.5 | tt | 0.881 | 0.902 | 0.717 | 0.735 | 0.602 | 0.617 |
| 170/0.5 | ss | 0.953 | 0.976 | 0.761 | 0.779 | 0.630 | 0.645 |
| 170/0.5 | ff | 0.669 | 0.685 | 0.557 | 0.570 | 0.466 | 0.478 |
| 220/0.5 | tt | 0.842 | 0.862 | 0.705 | 0.722 | 0.606 | 0.620 |
| 220/0.5 | ss | 0.900 | 0.922 | 0.743 | 0.761 | 0.631 | 0.646 |
| 220/0.5 | ff | 0.650 | 0.666 | 0.557 | 0.571 | 0.481 | 0.492 |
| 120/0.75 | tt | 0.616 | 0.631 | 0.461 | 0.472 | 0.364 | 0.373 |
| 120/0.75 | ss | 0.693 | 0.709 | 0.501 | 0.513 | 0.386 | 0.395 |
| 120/0.75 | ff | 0.431 | 0.442 | 0.324 | 0.331 | 0.235 | 0.240 |
| 120/0.9 | tt | 0.512 | 0.524 | 0.378 | 0.387 | 0.296 | 0.303 |
| 120/0.9 | ss | 0.581 | 0.595 | 0.412 | 0.422 | 0.314 | 0.321 |
| 120/0.9 | ff | 0.349 | 0.357 | 0.254 | 0.260 | 0.173 | 0.177 |
| 120/1.1 | tt | 0.416 | 0.426 | 0.303 | 0.310 | 0.234 | 0.240 |
| 120/1.1 | ss | 0.476 | 0.487 | 0.332 | 0.340 | 0.248 | 0.254 |
| 120/1.1 | ff | 0.273 | 0.280 | 0.191 | 0.196 | 0.116 | 0.119 |
| 160/1.05 | tt | 0.441 | 0.452 | 0.332 | 0.340 | 0.265 | 0.271 |
| 160/1.05 | ss | 0.497 | 0.509 | 0.361 | 0.369 | 0.280 | 0.287 |
| 160/1.05 | ff | 0.307 | 0.314 | 0.231 | 0.237 | 0.168 | 0.172 |
| 160/1.1 | tt | 0.421 | 0.431 | 0.316 | 0.323 | 0.251 | 0.257 |
| 160/1.1 | ss | 0.475 | 0.487 | 0.343 | 0.351 | 0.266 | 0.272 |
| 160/1.1 | ff | 0.290 | 0.297 | 0.217 | 0.222 | 0.155 | 0.159 |
| 170/1.15 | tt | 0.402 | 0.412 | 0.303 | 0.310 | 0.241 | 0.247 |
| 170/1.15 | ss | 0.454 | 0.465 | 0.329 | 0.337 | 0.255 | 0.262 |
| 170/1.15 | ff | 0.278 | 0.284 | 0.209 | 0.214 | 0.151 | 0.154 |
| 180/1.2 | tt | 0.386 | 0.395 | 0.291 | 0.298 | 0.232 | 0.238 |
| 180/1.2 | ss | 0.435 | 0.445 | 0.315 | 0.323 | 0.246 | 0.252 |
| 180/1.2 | ff | 0.266 | 0.273 | 0.201 | 0.206 | 0.146 | 0.150 |

The figures at the operating point follow, in percent, at the two ends.

| Unit W/L (µm) | Corner | σ unit Id low | σ 1:4 dc low | σ unit Id high | σ 1:4 dc high |
|---|---|---|---|---|---|
| 80/0.5 | tt | 1.329 | 1.361 | 0.966 | 0.990 |
| 80/0.5 | ss | 1.424 | 1.459 | 1.003 | 1.027 |
| 80/0.5 | ff | 1.017 | 1.042 | 0.752 | 0.770 |
| 80/1.1 | tt | 0.677 | 0.693 | 0.450 | 0.461 |
| 80/1.1 | ss | 0.746 | 0.765 | 0.471 | 0.482 |
| 80/1.1 | ff | 0.488 | 0.500 | 0.305 | 0.312 |
| 80/1.3 | tt | 0.580 | 0.594 | 0.379 | 0.388 |
| 80/1.3 | ss | 0.643 | 0.659 | 0.396 | 0.406 |
| 80/1.3 | ff | 0.410 | 0.420 | 0.245 | 0.251 |
| 170/0.5 | tt | 1.100 | 1.126 | 0.886 | 0.907 |
| 170/0.5 | ss | 1.151 | 1.179 | 0.911 | 0.933 |
| 170/0.5 | ff | 0.871 | 0.892 | 0.720 | 0.738 |
| 220/0.5 | tt | 1.014 | 1.038 | 0.841 | 0.862 |
| 220/0.5 | ss | 1.054 | 1.080 | 0.862 | 0.883 |
| 220/0.5 | ff | 0.809 | 0.829 | 0.689 | 0.705 |
| 120/0.75 | tt | 0.886 | 0.908 | 0.649 | 0.664 |
| 120/0.75 | ss | 0.951 | 0.975 | 0.674 | 0.691 |
| 120/0.75 | ff | 0.680 | 0.697 | 0.506 | 0.518 |
| 120/0.9 | tt | 0.764 | 0.783 | 0.548 | 0.562 |
| 120/0.9 | ss | 0.826 | 0.846 | 0.571 | 0.585 |
| 120/0.9 | ff | 0.580 | 0.594 | 0.419 | 0.429 |
| 120/1.1 | tt | 0.646 | 0.662 | 0.454 | 0.465 |
| 120/1.1 | ss | 0.704 | 0.721 | 0.474 | 0.485 |
| 120/1.1 | ff | 0.483 | 0.494 | 0.336 | 0.345 |
| 160/1.05 | tt | 0.640 | 0.656 | 0.469 | 0.480 |
| 160/1.05 | ss | 0.689 | 0.706 | 0.487 | 0.499 |
| 160/1.05 | ff | 0.490 | 0.502 | 0.364 | 0.372 |
| 160/1.1 | tt | 0.616 | 0.631 | 0.449 | 0.460 |
| 160/1.1 | ss | 0.664 | 0.681 | 0.467 | 0.478 |
| 160/1.1 | ff | 0.470 | 0.481 | 0.346 | 0.355 |
| 170/1.15 | tt | 0.588 | 0.602 | 0.429 | 0.439 |
| 170/1.15 | ss | 0.633 | 0.649 | 0.446 | 0.457 |
| 170/1.15 | ff | 0.448 | 0.459 | 0.331 | 0.339 |
| 180/1.2 | tt | 0.562 | 0.575 | 0.411 | 0.421 |
| 180/1.2 | ss | 0.605 | 0.620 | 0.427 | 0.438 |
| 180/1.2 | ff | 0.429 | 0.439 | 0.318 | 0.325 |

The nominal incremental ratio is 4.0000 at every point. σ 1:4 over σ unit gm, and σ 1:4 dc over σ unit Id, read 1.024 in every row, where independent units give √(1 + 1/4) = 1.118. Every row draws the same normalized terms, because the seed and the order of the instances are the same, so all rows share one sampling error. The ratio's own σ rests on 199 degrees of freedom and σ unit on 600, and this draw puts the former about 8 % under 1.118 times the latter. The σVth that the run drew is 0.964 to 1.007 times the kit's over the 106 points where the unit is saturated. The pair 3σ at the kit's σVth removes both effects, and it is the figure that the choice below uses alongside the direct one.

## Reading the tables

The lowest current sets the spread. A threshold error ΔVth changes a unit's gm by the fraction ΔVth·(dgm/dVgs)/gm, which in strong inversion is ΔVth/Vov, and Vov is least at the lowest current. Every unit has its largest pair 3σ at ss with 178 µA.

The spread follows L rather than area. σVth falls as 1/√(W·L), while Vov at a given current falls as √(L/W), so in strong inversion σ 1:4 goes as 1/L at any W. Widening the unit from 80/0.5 to 220/0.5 lowers the pair 3σ at ss low only from 4.53 to 3.91 %, while 80/1.1 at about the same area reaches 2.01 %.

Where the unit is saturated, the ratio at the operating point spreads 1.2 to 2.4 times as much as the incremental ratio at the same point, because in strong inversion ΔVth moves Id by about 2·ΔVth/Vov and gm by about ΔVth/Vov. The gain mismatch row is a difference of gains, so the incremental figure applies to it.

Saturation limits L at a given W. A longer L raises Vov, and at ff with 635.8 µA and 0.245 V on the drain, 80/1.1 and 80/1.3 leave saturation. W has to grow with L to keep the margin, and the gate capacitance grows with both. The saturation margin at the high end sets W, and matching at the low end sets L.

## Choice

The study first set its own rule: a pair 3σ under 2.3 % at the low and the high end of every corner, at least 50 mV of Vds − Vdsat at every corner's highest current (about the 55 mV of the 80/0.5 unit), and the least gate capacitance. No unit of 85 to 110 µm² meets it. 80/1.1 and 80/1.3 meet the target but leave saturation at ff, and 170/0.5, 220/0.5, 120/0.75 and 120/0.9 stay over the target at ss low. 170/1.15 is the least unit that meets that rule by the direct figure and at the kit's σVth, at 1.97 % and 2.19 % at ss low with 52 mV of margin, but it puts 5.41 pF on D1, 4.58 times the 1.18 pF of the 80/0.5 unit.

The channel took 120/1.1 in eight fingers of 15 µm. The pair bench measures the gain between Ipheff −60 and +60 µA, where 120/1.1 reads 1.44 % at ss, and 1.60 % at the kit's σVth. At the low end of ss it reads 2.07 %, and 2.30 % at the kit's σVth, which is at the target. Its saturation margin of 25 mV here is taken at the drain voltages of the channel with the 80/0.5 unit. In the channel the cascode bias sets the drains, and the row headroom_mirror judges the A unit's margin (rx_channel operating point, section Headroom). Its 3.73 pF on D1 is 0.69 times that of 170/1.15. The rx_channel operating point document gives the pair bench's figures and the sizes that were tried on the channel.

## Reuse

`ratio_sigma(unit, corner, current, drain, folder, samples=200)` in `studies/run_mirror_unit.py` makes one mismatch run of `samples` mirrors and returns σ 1:4 in percent. `unit` is a `Unit(w, l, nf)` with `w` the unit's total width in µm, and `corner` is tt, ss or ff. A test can compare the pair bench's 3σ with 3·√2 times this figure at the bench's current and drain voltage.

`tests/test_mirror_unit_study.py` runs the deck at the tt low end with 20 mirrors, and once without mismatch. It checks that the 20 ratios all differ and that the four B units of each mirror differ, that the nominal incremental ratio is 4 within 1 %, and that each mirror's `.ac` ratio matches the finite difference of `.op` runs at ±2 % of the current. Further cases check that the parser fails on a missing or garbled line, that only the kit's Eta0 warning passes, that a missing kit, kit coefficient or ngspice fails, and that the largest and least figures are picked in either order. It took 12 s on this machine, and 22 s under `taskset -c 0,1`.
