# Cost of a bench run on rx_channel's extracted netlist

This study measures how long one run of each rx_channel bench takes on the extracted netlist, with ngspice's default solver and with KLU, and estimates the processor time of the roughly 700 runs that the sign-off makes on that netlist. It also tries five extractions of the project's own that signoff's `extracted` key accepts, and compares their cost and figures with signoff's netlist.

Everything was run on commit ebc74c9 (the merge of step-short) with signoff 1.6c, ngspice 45, Magic 8.3.629 and the sky130A kit, on a machine of 8 cores shared with other work (load average 3 to 5 during the runs). Every ngspice run had one thread, as signoff's start-up file sets, and at most two runs of this study ran at a time.

## Result

No netlist that keeps the wire resistance fits the CI budget of 60 minutes on 2 cores, which is 120 processor minutes for the whole CI. With KLU, signoff's own netlist needs about 1,160 processor minutes for the sign-off's runs, ten times the budget. The default solver needs at least 6,100. The cost lies in the 585 MOS fingers of the extracted netlist as much as in its resistors: the same fingers with no wire resistance at all still need 250 processor minutes. Only an extraction whose parallel fingers are merged back into multi-finger devices comes near the schematic's cost (34 against 22 processor minutes), and it leaves out all wire resistance, which changes the channel's operating point (see Findings).

KLU and the default solver give the same figures. The largest relative difference over every figure that both printed is 2.5e-4 (settle_ns 3.997 against 3.998 ns at code 1111), followed by 1.4e-4 in bw_mhz (155.054 against 155.032 MHz). The gain agrees to all six printed digits.

## Netlists

| Netlist | Made by | Devices | Wire resistors | Wire capacitors | Wiring C (fF) | pex,lvs with `extracted` |
|---|---|---|---|---|---|---|
| signoff | `signoff run --only pex` with `parasitics = "rc"` | 612 | 37,898 | 597 | 2654 | (signoff's own) |
| own supplies | Magic, every net but VDD and VSS with resistance | 612 | 6,227 | 158 | 2654 | pass |
| own threshold1 | Magic's simplification at 1 Ω | 612 | 40,304 | 158 | 2654 | pass |
| own threshold10 | Magic's simplification at 10 Ω | 612 | 29,565 | 158 | 2654 | pass |
| own lumped | Magic without resistance | 612 | 0 | 158 | 2654 | pass |
| own merged | own lumped, with equal parallel fingers as one device of m fingers | 110 | 0 | 158 | 2654 | pass |

Each of the 612 devices is one finger: 585 MOS fingers and 27 MIM units.

`studies/extracted_cost/extract.py` writes the own netlists. It flattens build/gds/rx_channel.gds with KLayout and keeps only the top cell's net labels, as signoff does, and removes the metals' pin and label shapes, which Magic would read as metal. Magic then extracts the flat cell once without resistance and once with the variant's resistance settings, with `port makeall` so that each label is a drive point. The netlist takes the devices and wire resistors of the second extraction and the capacitors of the first, each on the node that bears its net's name. Magic's resistance extraction adds every coupling capacitance once more to the substrate capacitance of the nodes on both sides (5354 fF against 2654 fF here), which is why signoff also takes its capacitors from the plain extraction. The `.subckt` line has the schematic's port order, and every net keeps its label's name, with the pieces of a resistor network named NET__n3 and NET__t5.

What each variant leaves out:

| Variant | Magic's settings | Left out |
|---|---|---|
| supplies | `extresist tolerance 1e-6`, `simplify off`, `ignore VDD`, `ignore VSS`, `extresist all` | all resistance of VDD and VSS, which held 51,083 of the 57,310 resistors that Magic writes with signoff's settings |
| threshold1 | `extresist threshold 1`, `tolerance 1`, `simplify on`, `extresist` | series and parallel resistors under 1 Ω, which Magic merges, and branches whose RC time is under its tolerance. Every labelled net is a port, so every net is extracted |
| threshold10 | the same at 10 Ω | the same at 10 Ω |
| lumped | no resistance extraction | all wire resistance |
| merged | as lumped | all wire resistance. Fingers whose nets and sizes are equal become one device with m |

With `simplify off`, which signoff uses because Magic's simplification stalls on capacitor arrays, Magic applies no threshold, so a threshold variant needs `simplify on`. It did not stall on this cell. Magic's simplification is not exact. At 10 Ω it lowers the gain by 11 % (table below), and at 1 Ω it keeps the figures but leaves 40,304 resistors, more than signoff's netlist holds. signoff reduces its 57,310 resistors to 37,898 by an exact star-mesh elimination afterwards, which the own netlists do not do.

## Seconds per run

Each figure is the seconds of one ngspice run from the creation of its log to its last write, plus the post script, at tt, 20 °C, 1.2 V. Where a bench ran twice (step at codes 0110 and 1111, pair with two mismatch samples, since signoff takes no single sample), the figure is the mean. A value in parentheses was not run. It is the KLU time on signoff's netlist scaled by the column's ratio for ac (for headroom, dac, inl and pair) or for step (for startup). "> 1200" is a run that signoff stopped at the benches' time-out of 20 minutes.

| Bench | Runs in sign-off | Schematic | signoff, default | signoff, KLU | own supplies | own threshold1 | own threshold10 | own lumped | own merged |
|---|---|---|---|---|---|---|---|---|---|
| ac | 48 | 0.7 | 152.0 | 39.5 | 11.6 | 54.7 | 47.8 | 3.5 | 1.2 |
| headroom | 213 | 1.1 | 167.7 | 29.7 | 19.1 | (41) | (36) | 5.7 | 1.4 |
| dac | 168 | 3.5 | 983.8 | 184.8 | 97.2 | (256) | (223) | 41.5 | 5.3 |
| inl | 48 | 3.7 | > 1200 | 243.9 | 109.3 | (338) | (295) | 74.5 | 6.9 |
| startup | 2 | 3.7 | > 1200 | 343.3 | 117.0 | (390) | (304) | 55.6 | 6.2 |
| step | 96 | 1.8 | 839.1 | 132.8 | 41.0 | 150.8 | 117.8 | 19.9 | 3.2 |
| pair | 120 | 1.1 | (158) | 41.1 | 28.7 | (57) | (50) | 10.2 | 1.5 |
| processor minutes for 695 runs | | 22 | ≥ 6130 | 1156 | 564 | ≈ 1544 | ≈ 1325 | 253 | 34 |
| hours on 2 cores | | 0.2 | ≥ 51 | 9.6 | 4.7 | ≈ 12.9 | ≈ 11.0 | 2.1 | 0.3 |

All own columns ran with KLU. The default solver's total counts inl and startup at 1200 s, so it is a lower bound. The step runs with the default solver took 747 s at code 0110 and 931 s at code 1111. The estimate uses the times at tt only, and the sign-off's other corners and the mismatch samples may run faster or slower. signoff extracts the layout once for each call (29 to 36 s), which the totals leave out.

## Figures against signoff's netlist

All runs at tt, 20 °C, 1.2 V with KLU. The relative differences are against signoff's netlist.

| Netlist | ac iphoff_ua | ac gain | ac bw_mhz | step gain | settle_ns at 0110 | settle_ns at 1111 |
|---|---|---|---|---|---|---|
| schematic | 143.32 | 3.9585 (-0.7 %) | 161.5 (+4.2 %) | 3.9569 | 6.852 | 8.531 |
| signoff | 74.53 | 3.9857 | 155.03 | 3.9422 | 3.881 | 3.998 |
| own supplies | 141.81 | 3.8815 (-2.6 %) | 145.18 (-6.4 %) | 3.8611 | 7.619 | 11.574 |
| own threshold1 | 74.74 | 3.9871 (+0.03 %) | 155.91 (+0.6 %) | 3.9463 | 3.837 | 3.947 |
| own threshold10 | 74.05 | 3.5567 (-10.8 %) | 160.69 (+3.6 %) | 3.4871 | 5.969 | 7.365 |
| own lumped | 143.31 | 3.9585 (-0.7 %) | 135.93 (-12.3 %) | 3.9557 | 7.891 | 11.220 |
| own merged | 143.31 | 3.9585 (-0.7 %) | 135.86 (-12.4 %) | 3.9557 | 7.891 | 11.220 |

Only threshold1 reproduces signoff's netlist, at the same cost. The variants without supply resistance find Iphoff near the schematic's 143 µA, while every netlist with VSS resistance finds about 75 µA, so their benches sit at other Ipheff points and their figures cannot be compared one for one.

## Findings

On signoff's netlist the bias branch of VSS lies far from the VSS pin. A current of 1 mA into the VSS network alone (24,464 of its resistors) raises the source of the IREF diode XMREF by 72 mV, the input bias sink by 75 mV, the offset sink by 76 mV, the fold bias sinks by 32 to 34 mV and the output mirror's sources by 10.5 mV. At the ac bench's operating point (code 0110, Iph = 150 µA) the diode's source sits 29.8 mV above the pin and the fold bias sinks (PBF, PBC) only 3.7 to 6.6 mV, and four sampled sources of each of the mirror's A and B groups range from 15.9 to 21.9 mV. Most of the drop is one track at y = 34.7 µm from the pin at x = 272 µm to x = 95 µm (84 Ω after signoff's reduction) and a 21.6 Ω link into each source of the diode. The architecture allows the two VSS branches to share at most 0.2 Ω and the A and B sources to differ by 0.3 mV. With this wiring the benches on the extracted netlist read Iphoff at code 0110 as 74.5 µA instead of 143 µA, Iout at Iph = 150 µA is 2.48 mA, and the dac bench's post script fails at code 1100 because its sweep does not bracket the reference. The headroom bench's replica of the fold source reads 1.36 mA at Ipheff = -150 µA against 0.69 mA on the schematic. signoff's pex and lvs checks pass on this layout, since LVS compares no resistance. These probes were run by hand on signoff's netlist and are not part of the study's scripts.

The headroom bench's replicas have their sources on the bench's ground and VDD, while on the extracted netlist the channel's own sources sit up to 30 mV away from them. So the replicas then misread the currents and saturation voltages of the devices they stand for, by the local supply drop. The bias sink's replica reads 0.53 mA on signoff's netlist against 0.33 mA on the schematic, partly for this reason.

signoff accepts as `extracted` a netlist with no wire resistance at all on a cell that sets `parasitics = "rc"`. The pex item passes with "0 resistors of wiring" and only notes that wire resistance is extracted only where parasitics = "rc". It also accepts threshold10, whose gain is 11 % low. So the key's check would let the project's own extraction hide the VSS drops above.

## Commands

From the worktree's root, with the layouts and schematics built (`make layout schematics`):

    python3 studies/extracted_cost/configs.py
    signoff run build/extracted_cost/channel.toml --only pex
    python3 studies/extracted_cost/cost.py schematic build/extracted_cost/channel.toml ac headroom dac inl startup step --schematic
    python3 studies/extracted_cost/cost.py schematic_pair build/extracted_cost/channel_klu.toml pair --schematic --samples 2
    python3 studies/extracted_cost/cost.py default build/extracted_cost/channel.toml ac headroom dac inl startup step
    python3 studies/extracted_cost/cost.py klu build/extracted_cost/channel_klu.toml ac headroom dac inl startup step
    python3 studies/extracted_cost/cost.py klu_pair build/extracted_cost/channel_klu.toml pair --samples 2
    python3 studies/extracted_cost/extract.py
    signoff run build/extracted_cost/own_VARIANT.toml --only pex,lvs -j 1
    python3 studies/extracted_cost/cost.py own_VARIANT build/extracted_cost/own_VARIANT.toml ac step
    python3 studies/extracted_cost/cost.py own_VARIANT_rest build/extracted_cost/own_VARIANT.toml headroom dac inl startup
    python3 studies/extracted_cost/cost.py own_VARIANT_pair build/extracted_cost/own_VARIANT.toml pair --samples 2
    python3 studies/extracted_cost/table.py

The last two `cost.py` lines ran for supplies, lumped and merged only. `configs.py` writes the study's configurations under build/extracted_cost from signoff/channel.toml. `channel.toml` gives rx_channel `layout = "build/gds/rx_channel.gds"` and `parasitics = "rc"` and each of its seven benches `minutes = 20`. `channel_klu.toml` adds `[spice] options = "klu"`, and each `own_VARIANT.toml` adds `extracted` with the variant's netlist and a name of its own. Each `cost.py` call runs one `signoff sim` at `--corner tt --at temp=20 --at vdd=1.2 -j 1` (with `--samples 0` unless given), keeps signoff's output in build/extracted_cost/NAME.out and its timings and figures in NAME.json. `table.py` prints the tables above from those files. Its tests are `tests/test_extracted_cost.py`.
