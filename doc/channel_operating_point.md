# rx_channel operating point

rx_channel is composed in `channel/rx_channel.py`. A common-gate input device M1 takes the photocurrent at IN, and a booster drives its gate G1 so that IN stays at the voltage that the IN reference sets. A cascoded PMOS source folds the signal at D1 into the 1:4 output mirror, whose A and B drains are held together by low-voltage cascodes. The mirror's unit is sized by the pair bench for the gain mismatch between two channels. The input bias sink, the 4-bit offset sink, the CapBank on G1 and all bias currents are inside the channel, fed from the 25 µA at IREF.

The booster differs from the plan in one respect. Its NMOS pair is driven by NMOS diodes rather than by PMOS followers, one stacked on IN and one at the top of the IN reference. The diode on IN carries 25 µA at the pair's current density, so the pair's tail sits near IN at every corner. With PMOS followers the tail fell below ground at ff and 100 °C (design review, case S2).

## Devices

| Stage | Devices | Size (W/L in µm) | Current at tt |
|---|---|---|---|
| input device M1 | XM1, nfet_01v8_lvt, body on IN | 160/0.15, 16 fingers | 161 to 461 µA |
| input bias sink | XMIB, nfet_01v8, 14 bias units | 224/1 | 335 µA |
| offset sink | dac4, 15 units of XMREF's size in a UnitArray, each switched onto IN by its own nfet_01v8_lvt switch unit | 16/1 a unit, switch units 5/0.15 | 23.9 µA a unit |
| level shift | XMSH1 on IN, fed by XMPS1 | 20/0.5, source 160/1 | 25 µA |
| IN reference | diode XMRU, nfet_01v8, on XMRS, a copy of one offset switch unit with its gate on VDD, fed by XMPS2 | 2.4/1, switch 5/0.15, source 160/1 | 25 µA |
| booster pair | XMP1 (load XMLOAD on G1), XMP2, tail XMTAIL | 20/0.5, load 160/1, tail 32/1 | 24 µA each, tail 48 µA |
| CapBank | 1, 2 and 4 MIM units of 7 × 7 µm, switches of 4/0.15 each | about 100 fF a unit | none |
| fold source | XMF1, XMF2 cascode, diode XMFD, cascode bias XMCD | 1300/0.7, 900/0.35, 100/0.7, 34.5/1.5 | 685 µA |
| output mirror | A and B units of a Mirror, cascodes XMCA and XMCB | 120/1.1 a unit in 8 fingers, cascodes 120/0.5 and 480/0.5 | 226 to 522 µA into A |
| cascode bias | diode XMCR, nfet_01v8_lvt like the cascodes, on XMCU, nfet_01v8_lvt like the mirror unit with its gate on VBC, fed by XMPC of four source units | 40/0.5, 5.4/1.1, source 640/1 | 100 µA |

Every pfet has L of at least 0.35 µm, and the channel holds no ideal element. Currents are from the tt point of the run that the section Operating point names.

The netlist that the benches simulate carries the drain and source areas and perimeters (ad, as, pd, ps) of every MOS device, computed from the geometry object as Magic's generator draws the fingers. Every figure in this document is from that netlist.

## Operating point

The benches set the offset code to 0110 and the CapBank code to 000 (`CAPBANK_CODE`). Iph is the measured Iphoff plus the wanted Ipheff. The figures below, and the currents of the devices table, are from the headroom bench of `signoff run signoff/channel.toml` at commit 9af620f, at tt, 20 °C and 1.2 V, where Iphoff measured 143.1 µA at code 0110 and 357.8 µA at code 1111.

| Node or branch | Ipheff -150 µA | Ipheff +150 µA |
|---|---|---|
| IN | 0.284 V | 0.286 V |
| G1 | 0.906 V | 0.854 V |
| D1 | 0.590 V | 0.664 V |
| A drain (NA) | 0.272 V | 0.228 V |
| B drain (NB) | 0.278 V | 0.232 V |
| cascode bias (VBC) | 0.891 V | 0.891 V |
| OUT | 1.110 V | 0.991 V |
| booster tail | 0.284 V | 0.285 V |
| M1 current | 461 µA | 161 µA |
| mirror input (A unit) | 226 µA | 522 µA |
| fold source | 686 µA | 683 µA |
| output current | 0.904 mA | 2.091 mA |

M1 and the mirror input never run under 150 µA, as design review R4 requires. The fold source carries about 685 µA rather than 600 µA, because the PMOS diode that sets it sees a larger drain voltage than XMF1. The input bias sink is set to 14 units so that M1 keeps 150 µA at Ipheff = +150 µA with the 25 µA of the level shift flowing into IN.

## IN reference

The booster holds IN where its two inputs are equal. One input, SH1, is the lvt diode XMSH1 of 25 µA above IN. The other, SH2, is the top of a stack of two replicas that XMPS2 feeds with 25 µA. XMRU is a diode of the bias unit's device, nfet_01v8 with L = 1 µm, but 2.4 µm wide, so it runs at 6.7 times the unit's current density. It stands on XMRS, a copy of one offset switch unit with its gate on VDD. IN is therefore the stack's voltage less one lvt level shift. The stack moves with the nfet_01v8 threshold and overdrive, which set the sinks' saturation voltage, and holds no resistor.

The reference it replaces was a 25 µA drop on a res_xhigh_po_0p35 resistor. That drop moved about 21 % with the resistor corner, while the sinks' saturation voltage follows the transistor corner, so at ss with low passives and 1.08 V headroom_in read -3.5 mV at 20 °C and -11.7 mV at 100 °C (design review T1). In the runs of the table below, headroom_in, headroom_g1, headroom_tail and headroom_shift read the same at ss with high and with low passives to within 0.1 mV at each of the six points, while the rows that the cascode bias set still moved with the passives, headroom_out by up to 94 mV. Since the cascode bias holds no resistor, every headroom row reads the same at both passive corners (section Crossings).

The replica's width sets IN, and with it the room above the sinks against the room that G1 and M1 keep. The cascode bias then still held a resistor, XRRC, which followed the resistor corner and at high passives left the A cascode short of drain-source voltage at ff, 100 °C, 1.32 V. The table gives the runs of the headroom and step benches with `signoff sim signoff/channel.toml BENCH --schematic -j 8` over the 18 points and the crossings, made on scratch copies of commit 8c88287 while the two were chosen, before the choice was committed as a00bc89. Each figure is the least or, for settling, the greatest over those points.

| XMRU width | XRRC length | headroom_in | headroom_g1 | headroom_m1 | headroom_drains | settling |
|---|---|---|---|---|---|---|
| 4 µm | 0.6 µm | -13.9 mV | 118.0 mV | 144.9 mV | 1.9 mV | not run |
| 2.5 µm | 0.6 µm | 25.8 mV | 59.5 mV | 83.2 mV | 1.7 mV | 8.75 ns |
| 2.2 µm | 0.6 µm | 37.5 mV | 42.7 mV | 64.1 mV | 1.6 mV | not run |
| 2.4 µm | 0.6 µm | 29.5 mV | 54.1 mV | 77.3 mV | 1.7 mV | not run |
| 2.4 µm | 0.5 µm | 29.5 mV | 54.2 mV | 78.1 mV | 8.9 mV | 10.48 ns |
| 2.4 µm | 0.55 µm | 29.5 mV | 54.2 mV | 77.6 mV | 6.4 mV | 8.68 ns |

The last line is from the `signoff run` at commit c4d267a, after the offset sink's switches were split into one unit for each bias unit. The channel keeps XMRU at 2.4 µm. A shorter XRRC lowered the cascodes' sources, which gave the A cascode room at ff with high passives, but at 0.5 µm settling slowed to 10.48 ns at ss with low passives, 100 °C, 1.08 V. XRRC has since been replaced by a transistor (section Cascode bias).

IN still rises with the supply. In the `signoff run` at commit 9af620f, at ss, 20 °C, Ipheff -150 µA and code 0110, it reads 0.261 V at 1.08 V and 0.283 V at 1.32 V. SH2 rises by 15 mV of that, and the booster's own offset, SH1 less SH2, moves from -12.5 mV to +2.8 mV.

## Cascode bias

VBC, the gate of both output cascodes, must hold the output mirror's A unit above its saturation voltage at the most mirror current, where the A cascode's Vgs is largest and the unit's saturation voltage too. It must also leave the A cascode above its own saturation voltage at the least mirror current, and leave the bias source XMPC room below VDD at 1.08 V. At ss, 100 °C, 1.08 V and Ipheff +150 µA these bounds leave VBC a window of about 110 mV. The drains row sees the A cascode's edge first, because an A cascode near triode lets NA rise above NB.

VBC was the Vgs of the diode XMCR plus the 100 µA drop on XRRC, a res_xhigh_po_0p35 resistor of 0.35 × 0.55 µm. That drop of about 0.38 V moved by 15 % with the resistor corner, which the transistors do not follow, and the resistor's own mismatch of 10.6 % σ moved VBC by about 45 mV σ (design review V1). A resistor of 50 times the area would cut the mismatch to about 1.5 % σ, but it would keep the corner spread, which already left the drains margin at 6.4 mV at ff with high passives.

The bias therefore holds no resistor. XMCR, a diode of the cascodes' device (nfet_01v8_lvt, L = 0.5 µm), stands on XMCU, a device of the mirror unit's kind (nfet_01v8_lvt, L = 1.1 µm) whose gate is on VBC. XMCU runs in triode, so its drain voltage is about the bias current divided by its β and its overdrive, which follows the mobility and threshold that set the A unit's saturation voltage over process and temperature. XMCR's source sits near NA, so its Vgs follows the cascodes' threshold with the same body effect. The width of XMCU centres VBC in the window. The channel now holds no resistor, and the passive corners no longer move its operating point.

The fold cascode XMF2 had its own margin judged for the first time in the same work, and it read 2.1 mV at ff, 100 °C, 1.08 V with Ipheff +150 µA, with a σ of 4.2 mV in 40 samples. Its bias diode XMCD went from two fingers to three (34.5/1.5 µm), which raises PBC and moves fold room from XMF1 to XMF2.

The sizes tried are below. Each line is one change of `channel/rx_channel.py` at commit 6756209, run with `make views schematics` and `signoff sim signoff/channel.toml headroom --schematic -j 8` over the 18 points and the crossings, and each figure is the least over those 48 points. These runs are recorded here and are not kept as a script.

| Step under XMCR | XMCD | headroom_mirror | headroom_bias | headroom_drains | headroom_fold_cascode |
|---|---|---|---|---|---|
| XRRC, L = 0.55 µm | 23/1.5 | 31.3 mV | 13.8 mV | 6.4 mV | 2.1 mV |
| XMCU 4/1.1 | 23/1.5 | 92.8 mV | 6.5 mV | 9.1 mV | 5.0 mV |
| XMCU 4.5/1.1 | 23/1.5 | 77.0 mV | 24.6 mV | 10.2 mV | 4.2 mV |
| XMCU 5/1.1 | 23/1.5 | 60.0 mV | 42.5 mV | 10.8 mV | 3.3 mV |
| XMCU 5.5/1.1 | 23/1.5 | 44.2 mV | 58.7 mV | 11.2 mV | 2.3 mV |
| XMCU 6/1.1 | 23/1.5 | 29.6 mV | 73.9 mV | 11.5 mV | 1.1 mV |
| XMCU 8/1.1 | 23/1.5 | -19.7 mV | 124.0 mV | 12.2 mV | -5.8 mV |
| XMCU 12/1.1 | 23/1.5 | -91.2 mV | 187.1 mV | 13.1 mV | -29.7 mV |
| XMCU 5/1.1 | 34.5/1.5 | 66.0 mV | 42.5 mV | 10.5 mV | 52.7 mV |
| XMCU 5.2/1.1 | 34.5/1.5 | 59.6 mV | 49.1 mV | 10.7 mV | 52.3 mV |
| XMCU 5.2/1.1 | 46/1.5 | 64.3 mV | 49.1 mV | 10.5 mV | 84.4 mV |
| XMCU 5.4/1.1 | 34.5/1.5 | 53.4 mV | 55.6 mV | 10.9 mV | 52.0 mV |

The channel takes XMCU 5.4/1.1 and XMCD 34.5/1.5, the last line, where the A unit and XMPC keep about the same margin. The A unit's margin now spans 53.4 to 78.0 mV over the 48 points, against 31.3 to 210.2 mV with XRRC. With XMCU 5.2/1.1 the ac bench gave a least gain of 3.917 A/A and a least bandwidth of 139.3 MHz with XMCD 23/1.5, and 3.909 A/A and 130.3 MHz with XMCD 34.5/1.5, as the lower fold current costs some gain and bandwidth. A wider XMCD would take more room from XMF1 for no need.

In 40 samples at ff_low_vdd with XRRC and XMCD 23/1.5, the A unit's margin had a σ of 23.0 mV, XMPC's 26.4 mV and XMF2's 4.2 mV, from `signoff sim signoff/channel.toml headroom --schematic --samples 40 --corner ff_low_vdd` at commit 6756209. With the chosen sizes the same σ are 4.1, 4.7 and 3.7 mV (section Headroom under mismatch).

## Headroom

Each margin is the least over Ipheff of -150 and +150 µA at offset codes 0110 and 1111 in one run, and the table gives the least over the 18 points of the three locked corners at 20 and 100 °C and 1.08, 1.2 and 1.32 V. The figures are from the headroom bench of `signoff run signoff/channel.toml` at commit 9af620f, which runs the rows at the crossings as well (section Crossings). No crossing gives a smaller margin than the 18 points. The bench's post script names the operating point where each margin is least.

| Row | Requirement | Smallest margin | Point | Operating point |
|---|---|---|---|---|
| headroom_in | IN 0.1 V above the sinks' saturation voltage | 29.5 mV | ss, 20 °C, 1.08 V | -150 µA, code 0110 |
| headroom_g1 | G1 below VDD less the booster load's saturation voltage | 53.7 mV | ss, 100 °C, 1.08 V | -150 µA, code 0110 |
| headroom_m1 | M1 drain-source voltage over 0.15 V | 73.2 mV | ff, 100 °C, 1.32 V | -150 µA, code 0110 |
| headroom_fold | fold source above its two saturation voltages | 127.1 mV | ff, 100 °C, 1.08 V | +150 µA, code 0110 |
| headroom_drains | A and B drains within 20 mV | 10.9 mV | ff, 100 °C, 1.32 V | -150 µA, code 0110 |
| headroom_out | OUT 0.2 V above the B cascode's saturation | 217.4 mV | ff, 100 °C, 1.08 V | +150 µA, code 0110 |
| headroom_tail | booster tail source saturated | 154.2 mV | ss, 20 °C, 1.08 V | -150 µA, code 0110 |
| headroom_shift | level-shift sources saturated | 91.7 mV | ss, 100 °C, 1.08 V | -150 µA, code 0110 |
| headroom_mirror | output mirror's A unit saturated | 53.4 mV | ff, 100 °C, 1.08 V | +150 µA, code 0110 |
| headroom_fold_cascode | fold cascode XMF2 saturated | 52.0 mV | ff, 100 °C, 1.08 V | +150 µA, code 0110 |
| headroom_bias | cascode bias source XMPC saturated | 55.6 mV | ss, 100 °C, 1.08 V | -150 µA, code 0110 |

The operating point names the first of the points with the least margin, and at code 0110 and code 1111 each margin reads the same to within 0.1 mV except headroom_in. headroom_bias does not depend on Ipheff. headroom_mirror is taken at the least and the most mirror current, and the most, at Ipheff +150 µA, sets it at every point. The fold row judges the sum of XMF1's and XMF2's margins, and headroom_fold_cascode XMF2's alone, so XMF1's own margin is the difference of the two, 75.1 mV at ff, 100 °C, 1.08 V and Ipheff +150 µA. No row judges XMF1 alone, nor the B units of the output mirror, which headroom_drains holds within 20 mV of the A unit's drain.

### Headroom under mismatch

The project rows `headroom_drains_mismatch`, `headroom_mirror_mismatch`, `headroom_fold_cascode_mismatch`, `headroom_bias_mismatch`, `headroom_in_mismatch` and `headroom_g1_mismatch` run the headroom bench with 40 mismatch samples at four corners, each at its own temperature and supply. Each corner is where one of these margins is least without mismatch in the table above. ss (20 °C, 1.08 V) holds headroom_in's least point, ss_low_passives_hot (ss at 100 °C, 1.08 V) that of headroom_g1 and headroom_bias, ff_low_vdd (ff at 100 °C, 1.08 V) that of headroom_mirror and headroom_fold_cascode, and ff (100 °C, 1.32 V) that of headroom_drains. The judged figure is the mean less 3σ, and it must be at least zero. The table gives it for every row at every corner, with the least sample in brackets, from the same `signoff run` at commit 9af620f.

| Row | ss | ss_low_passives_hot | ff_low_vdd | ff |
|---|---|---|---|---|
| headroom_drains_mismatch | 12.2 mV (13.1) | 11.5 mV (12.4) | 11.1 mV (12.0) | 8.3 mV (9.1) |
| headroom_mirror_mismatch | 48.0 mV (51.4) | 45.6 mV (49.1) | 42.0 mV (45.4) | 57.5 mV (61.3) |
| headroom_fold_cascode_mismatch | 101.1 mV (104.6) | 65.5 mV (69.2) | 41.3 mV (45.5) | 268.7 mV (272.9) |
| headroom_bias_mismatch | 88.8 mV (95.0) | 42.0 mV (47.5) | 62.3 mV (68.3) | 270.2 mV (277.3) |
| headroom_in_mismatch | 18.2 mV (21.3) | 25.6 mV (28.6) | 60.6 mV (64.4) | 89.7 mV (94.9) |
| headroom_g1_mismatch | 54.1 mV (61.2) | 35.8 mV (42.8) | 89.7 mV (97.4) | 305.0 mV (313.2) |

Every row holds at every corner. The 3σ of the six margins lie between 2.5 mV (drains) and 21.6 mV (G1). headroom_in keeps the least, 18.2 mV at ss. The A unit's 3σ is 12.1 to 14.1 mV, against 69 mV with XRRC.

## Crossings

A crossing is a corner that pairs a process with a supply, a temperature or a passive corner that the three locked corners do not pair it with. The specification's ranges allow every such pairing, and before a release each block's shortest bench runs once at the crossings. `signoff/channel.toml` adds the five below as the project's own corners. In CI, `signoff run` runs every row without its own corners at the crossings as well, at each of the row's temperature and supply points with the crossing's process and passives. The rows headroom_in_crossing and headroom_g1_crossing run at the crossings only, each at the crossing's own temperature and supply.

| Crossing | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_high_vdd | ss | 20 °C | 1.32 V | high |
| ff_low_vdd | ff | 100 °C | 1.08 V | low |
| ss_low_passives | ss | 20 °C | 1.08 V | low |
| ss_low_passives_hot | ss | 100 °C | 1.08 V | low |
| ff_high_passives | ff | 100 °C | 1.32 V | high |

The figures below are from the `signoff run signoff/channel.toml` at commit 9af620f, at each crossing's own temperature and supply. Each cell gives the row's figure and, in brackets, its margin to the nearer limit. A headroom figure is a margin already. headroom_in_crossing and headroom_g1_crossing read the same figures as headroom_in and headroom_g1 in the same run. The mirror bench of mirror_1x4 runs on its extracted layout, and mirror_1x4 holds no resistor or capacitor of the kit, so its figures change with process and temperature only.

| Row | Limit | ss_high_vdd | ff_low_vdd | ss_low_passives | ss_low_passives_hot | ff_high_passives |
|---|---|---|---|---|---|---|
| gain_ac | 3.8 to 4.2 A/A | 3.9653 (0.1653) | 3.9207 (0.1207) | 3.9285 (0.1285) | 3.9094 (0.1094) | 3.9673 (0.1673) |
| bandwidth | at least 80 MHz | 152.9 (72.9) | 162.4 (82.4) | 130.0 (50.0) | 138.5 (58.5) | 177.7 (97.7) |
| gain_step | 3.8 to 4.2 A/A | 3.9642 (0.1642) | 3.9176 (0.1176) | 3.9257 (0.1257) | 3.9062 (0.1062) | 3.9661 (0.1661) |
| settling | at most 15 ns | 7.060 (7.940) | 5.995 (9.005) | 5.325 (9.675) | 5.991 (9.009) | 5.923 (9.077) |
| settling_code15 | at most 15 ns | 8.795 (6.205) | 7.911 (7.089) | 9.447 (5.553) | 9.118 (5.882) | 8.430 (6.570) |
| inl | at most 1 % | 0.0291 (0.9709) | 0.0231 (0.9769) | 0.0397 (0.9603) | 0.0235 (0.9765) | 0.0184 (0.9816) |
| offset_unit | 20 to 32 µA | 23.835 (3.835) | 24.143 (4.143) | 23.663 (3.663) | 23.941 (3.941) | 24.258 (4.258) |
| offset_monotonic | at least 0.5 LSB | 0.999999 (0.499999) | 0.999994 (0.499994) | 0.999993 (0.499993) | 0.999989 (0.499989) | 1.000000 (0.500000) |
| headroom_in | at least 0 mV | 64.81 | 73.21 | 29.51 | 36.40 | 104.77 |
| headroom_g1 | at least 0 mV | 289.64 | 110.24 | 72.32 | 53.71 | 327.54 |
| headroom_m1 | at least 0 mV | 171.07 | 86.27 | 182.79 | 129.35 | 73.21 |
| headroom_fold | at least 0 mV | 431.15 | 127.05 | 186.72 | 133.73 | 377.40 |
| headroom_drains | at least 0 mV | 12.51 | 13.69 | 14.81 | 14.13 | 10.87 |
| headroom_out | at least 0 mV | 566.84 | 217.43 | 359.88 | 259.25 | 420.69 |
| headroom_tail | at least 0 mV | 174.16 | 192.79 | 154.22 | 169.42 | 213.19 |
| headroom_shift | at least 0 mV | 335.59 | 103.70 | 115.84 | 91.65 | 315.90 |
| headroom_mirror | at least 0 mV | 73.40 | 53.36 | 59.89 | 56.79 | 70.56 |
| headroom_fold_cascode | at least 0 mV | 336.31 | 51.95 | 110.88 | 75.73 | 279.36 |
| headroom_bias | at least 0 mV | 318.67 | 77.12 | 103.65 | 55.56 | 287.97 |
| mirror_ratio | 3.96 to 4.04 A/A | 3.99866 (0.03866) | 3.99877 (0.03877) | 3.99866 (0.03866) | 3.99885 (0.03885) | 3.99877 (0.03877) |
| mirror_ratio_offset | none, a stretch row | 4.2210 | 4.2099 | 4.2210 | 4.1965 | 4.2099 |

Every row is met at every crossing. Without the resistor in the cascode bias, the channel's operating point no longer depends on the passive corner. At each of the six points of a row with `at`, ss_low_passives therefore reads what ss reads, and ff_high_passives what ff reads, in every row but bandwidth, settling and settling_code15, which the capacitor corner moves through the MIM units of the CapBank on G1.

A row comes within 10 % of its limit where its margin is under 10 % of the window for a two-sided row (0.04 A/A for the gains, 0.008 A/A for mirror_ratio), under 10 % of the limit for a one-sided row (8 MHz for bandwidth, 1.5 ns for settling), and under 10 % of the voltage that the margin is taken from for a headroom row. `benches/headroom.py` takes each headroom margin from the voltage in the table below. The voltages are read from each run's log at the operating point where the margin is least, at each crossing's own point. headroom_g1 is the only row within 10 %, at ss_low_passives (72.3 mV of 998.2 mV, 7.2 %) and at ss_low_passives_hot (53.7 mV of 978.6 mV, 5.5 %). The next closest are headroom_g1 at ff_low_vdd (11.4 %) and headroom_in at ss_low_passives (12.7 %). The gains keep at least 26 % of their window, mirror_ratio 48 %, and bandwidth and the settling rows at least 37 % of their limits.

| Row | Margin taken from | Least share | Crossing |
|---|---|---|---|
| headroom_in | 0.1 V plus the larger saturation voltage of the input bias sink and the offset sink (unit plus switch) | 12.7 % (29.5 of 231.9 mV) | ss_low_passives |
| headroom_g1 | VDD less the booster load's saturation voltage | 5.5 % (53.7 of 978.6 mV) | ss_low_passives_hot |
| headroom_m1 | 0.15 V | 48.8 % (73.2 of 150 mV) | ff_high_passives |
| headroom_fold | the sum of the fold source's two saturation voltages | 40.4 % (127.1 of 314.4 mV) | ff_low_vdd |
| headroom_drains | 20 mV | 54.4 % (10.9 of 20 mV) | ff_high_passives |
| headroom_out | the B cascode's saturation voltage plus 0.2 V | 61.4 % (217.4 of 354.1 mV) | ff_low_vdd |
| headroom_tail | the booster tail source's saturation voltage | 125 % (169.4 of 135.5 mV) | ss_low_passives_hot |
| headroom_shift | the saturation voltage of the level-shift source with the smaller margin | 90.4 % (91.6 of 101.4 mV) | ss_low_passives_hot |
| headroom_mirror | the A unit's saturation voltage | 25.1 % (53.4 of 212.9 mV) | ff_low_vdd |
| headroom_fold_cascode | XMF2's saturation voltage | 34.9 % (52.0 of 149.0 mV) | ff_low_vdd |
| headroom_bias | XMPC's saturation voltage | 54.8 % (55.6 of 101.4 mV) | ss_low_passives_hot |

When the crossings were added, on a scratch copy of commit 8c88287 before they were committed as a00bc89, one run of each bench at each crossing's own temperature and supply, four runs at a time, each with its own `--out` folder, took the wall-clock time below on a machine that other jobs shared.

```sh
signoff sim signoff/channel.toml BENCH --schematic --corner NAME --at temp=T --at vdd=V -j 1
```

BENCH is ac, headroom and step for rx_channel. The step bench runs its code 0110 point and the code 1111 point of settling_code15 in one command. signoff also accepts `--at code=15`, which runs every row of the step bench at code 1111 alone. The mirror bench of mirror_1x4 ran with the same command without `--schematic`, after `make layout`. signoff then extracts `build/gds/mirror_1x4.gds` with Magic, with the rc parasitics of the cell's entry, and simulates the extracted netlist.

| Bench | ss_high_vdd | ff_low_vdd | ss_low_passives | ss_low_passives_hot | ff_high_passives |
|---|---|---|---|---|---|
| ac | 2.4 s | 2.2 s | 2.1 s | 2.2 s | 2.4 s |
| headroom | 2.4 s | 2.5 s | 3.4 s | 3.5 s | 3.1 s |
| step, codes 0110 and 1111 | 13.4 s | 20.2 s | 21.6 s | 19.3 s | 17.7 s |
| step with `--at code=15` | 10.0 s | 11.8 s | 11.9 s | 11.8 s | 8.1 s |
| mirror, with the extraction | 2.9 s | 2.6 s | 4.2 s | 3.3 s | 4.5 s |

### Second model library

signoff simulates with the kit's combined library under `libs.tech/combined`, which holds continuous models of the MOS devices and sets the process and the passive corners by parameter files. The kit's other library, `libs.tech/ngspice/sky130.lib.spice`, selects a process by a `.lib` section of binned models, which includes the files of typical resistors and capacitors from `r+c`. Its sections for other passive corners pair them with tt only, so a crossing takes the process's section with its two `r+c` files exchanged for those of the crossing's passives.

At commit a059153, before the offset sink became dac4, `signoff sim signoff/channel.toml step --schematic -j 4` ran the step bench at the three locked corners and the five crossings, each at 20 and 100 °C and 1.08, 1.2 and 1.32 V, at code 0110 and at code 1111, 96 runs in 172 s. The slowest point at code 0110 was 8.657 ns at ss_low_passives, 20 °C, 1.08 V, and at code 1111 10.028 ns at ss, 100 °C, 1.32 V, which was the slowest of all the runs. `studies/model_library.py` runs the deck that signoff wrote for a point twice, as written and with its cards of the combined library replaced by those of the ngspice library, and reads both with `benches/settle.py`.

```sh
python3 studies/model_library.py build/signoff/channel.sim.step/spec/step/ss_low_passives_temp_20_vdd_1.08 \
    build/signoff/channel.sim.step/spec/step/ss_code_15_temp_100_vdd_1.32
```

| Point | settle_ns, combined | settle_ns, ngspice | Difference | gain, combined | gain, ngspice |
|---|---|---|---|---|---|
| ss_low_passives, 20 °C, 1.08 V, code 0110 | 8.657 ns | 8.950 ns | +0.29 ns (+3.4 %) | 3.9338 A/A | 3.9279 A/A |
| ss, 100 °C, 1.32 V, code 1111 | 10.028 ns | 10.420 ns | +0.39 ns (+3.9 %) | 3.9611 A/A | 3.9607 A/A |

The runs with the combined library repeat signoff's figures. The ngspice library settles 3.4 and 3.9 % slower, and moves the gain by 0.15 % at most. The slowest point kept 4.6 ns to the 15 ns limit with either library. This comparison was not run again after the cascode bias repair.

To find the device behind the difference, decks in a scratch folder at the same commit, which are not kept as a script, took one device's model at a time from the combined library into the ngspice library's deck, with the subcircuit renamed and the combined library's parameter files included, and replaced the cascode bias resistor XRRC by a plain resistor of the combined library's value. The table gives settle_ns.

| Deck | ss_low_passives, 20 °C, 1.08 V, code 0110 | ss, 100 °C, 1.32 V, code 1111 |
|---|---|---|
| ngspice library | 8.950 ns | 10.420 ns |
| nfet_01v8 from the combined library | 8.948 ns | 10.422 ns |
| pfet_01v8_lvt from the combined library | 8.931 ns | 10.405 ns |
| nfet_01v8_lvt from the combined library | 8.569 ns | 9.854 ns |
| XRRC as a plain resistor of the combined library's value | 9.055 ns (3269 Ω) | 10.593 ns (4379 Ω) |
| nfet_01v8_lvt and that resistor | 8.677 ns | 10.028 ns |
| combined library, with XRRC as that resistor | 8.661 ns | 10.032 ns |

The model of nfet_01v8_lvt makes the difference, and at ss with high passives XRRC's lower resistance in the ngspice library offsets a part of it. Taking nfet_01v8_lvt from the combined library for some instances only, at ss, 100 °C, 1.32 V with XRRC at 4379 Ω, M1 alone shortened settle_ns from 10.593 to 10.222 ns. The output mirror's units shortened it by 0.09 ns, the cascodes with XMCR by 0.08 ns, the booster pair and XMSH1 by 0.02 ns, and the switches by less than 0.01 ns.

At Iph = 150 µA and code 0110, M1 carries 309 µA with either library. The ngspice library gives it 3.5 % less gm (5.14 against 5.33 mS) and 11 % more gate capacitance (cgg 112 against 101 fF) at ss, 100 °C, 1.32 V, and 2.8 % less gm with 11 % more cgg at ss_low_passives, 20 °C, 1.08 V. The bin of nfet_01v8_lvt that holds M1's fingers (L = 0.15 µm, W = 10 µm) has a dlc of 12.1 nm in the combined library and 2.2 nm in the ngspice library, so the ngspice library's gate is 20 nm longer for its capacitance, 145.5 against 125.8 nm.

XRRC, res_xhigh_po_0p35 with L = 0.55 µm, which the channel then held, reads as below at 100 µA in the same scratch decks. The combined library's value hardly changes from 20 to 100 °C, while the ngspice library's falls by 8.6 %. The ngspice library's high and low corners move it by 10.7 %, the combined library's by 14.8 %.

| Library | Typical, 20 °C | Typical, 100 °C | High, 20 °C | High, 100 °C | Low, 20 °C | Low, 100 °C |
|---|---|---|---|---|---|---|
| combined | 3838 Ω | 3814 Ω | 4406 Ω | 4379 Ω | 3269 Ω | 3248 Ω |
| ngspice | 3768 Ω | 3442 Ω | 4172 Ω | 3842 Ω | 3366 Ω | 3045 Ω |

At ss, 100 °C, 1.32 V, the ngspice library's XRRC holds VBC 53 mV lower and the mirror's drains 43 mV lower (NA at 0.343 against 0.387 V at Iph = 150 µA). The headroom bench at the same two points with the ngspice library, run in the same scratch folder, kept every margin above zero. Its largest changes were headroom_g1 at ss_low_passives, 20 °C, 1.08 V (56.7 against 72.7 mV) and headroom_m1 at ss, 100 °C, 1.32 V (105.5 against 119.5 mV).

## Gain, bandwidth and settling

The figures are from the `signoff run signoff/channel.toml` at commit 9af620f, judged on the schematic at the 18 points, and for gain_mismatch at the three locked corners with 40 samples each. No crossing gives a worse figure (section Crossings).

| Row | Limit | Worst value | Point |
|---|---|---|---|
| gain_ac | 3.8 to 4.2 A/A | 3.909 A/A | ss, 100 °C, 1.08 V |
| gain_step | 3.8 to 4.2 A/A | 3.906 A/A | ss, 100 °C, 1.08 V |
| bandwidth | at least 80 MHz | 130.0 MHz | ss, 20 °C, 1.08 V |
| settling | at most 15 ns | 7.16 ns | ss, 20 °C, 1.2 V |
| settling_code15 | at most 15 ns | 9.56 ns | ss, 100 °C, 1.2 V |
| gain_mismatch | -3 to +3 % at 3σ | +1.458 % | ss |

At the worst point of each settling row the falling edge is the slower one, 7.16 ns against 5.22 ns at code 0110 and 9.56 ns against 6.44 ns at code 1111, from the functions of `benches/settle.py` applied to each edge of those runs. The design target of 13.5 ns at code 1111 on this netlist, which leaves 1.5 ns for the wiring's RC, is met with 3.9 ns to spare.

### Settling under mismatch

The step bench of the settling rows runs with 40 mismatch samples at the slowest point of each settling row, outside CI. `python3 studies/settling_mismatch.py` runs `signoff sim signoff/channel.toml step --schematic --samples 40` at each point and reads settle_ns from every sample's run. The first two points are the slowest of the channel with XRRC in its cascode bias, and the study ran there at commit 72f4da8, before the repair. The last two are the slowest after it, and the study ran at all four at commit 9af620f. 3σ is three times the sample standard deviation.

| Point | Code | Cascode bias | Nominal | Mean | 3σ | Slowest sample |
|---|---|---|---|---|---|---|
| ss_low_passives, 20 °C, 1.08 V | 0110 | XRRC | 8.680 ns | 8.397 ns | 3.323 ns | 9.633 ns |
| ss, 100 °C, 1.32 V | 1111 | XRRC | 10.030 ns | 10.068 ns | 0.925 ns | 10.904 ns |
| ss_low_passives, 20 °C, 1.08 V | 0110 | XMCU | 5.325 ns | 5.452 ns | 0.980 ns | 7.327 ns |
| ss, 100 °C, 1.32 V | 1111 | XMCU | 9.370 ns | 9.397 ns | 0.743 ns | 9.944 ns |
| ss, 20 °C, 1.2 V | 0110 | XMCU | 7.158 ns | 6.469 ns | 3.284 ns | 7.708 ns |
| ss, 100 °C, 1.2 V | 1111 | XMCU | 9.558 ns | 9.583 ns | 0.846 ns | 10.201 ns |

```sh
python3 studies/settling_mismatch.py
```

The study wrote the table to `build/studies/settling_mismatch/results.md` with the `signoff sim` command of each point. Before the repair the two points took 129 and 139 s with three ngspice processes, and after it the four took 11 min 29 s in all on a machine that other jobs shared.

The slowest sample at code 1111 is 10.20 ns after the repair, within the 13.5 ns design target at both of its points, against 10.90 ns before it. At code 0110 the samples do not spread as a normal distribution. Most lie near the nominal figure, while a few settle 2 to 4 ns sooner, because the rising edge rings to just inside the ±1 % band and a small change of that swing moves its last band crossing by about 4 ns. The 3σ there overstates the slow side, and the slowest sample is the figure to read. The review's case at ss_low_passives_hot, 100 °C, 1.08 V, which read 12.57 ns with XRRC at 2.9σ, is not among these points; its nominal figure after the repair is 5.99 ns (section Crossings).

## INL

The inl bench (`benches/inl.sp`) measures Iphoff at offset code 0110 as the step bench does, and sweeps Iph from Iphoff - 150 µA to Iphoff + 150 µA in 2 µA steps. `benches/inl.py` fits a least-squares line of the output current against Ipheff over each of the 31 windows of 120 µA that start on a 2 µA step inside the operating range. For each point of a window, xL is the Ipheff at which the window's line gives the point's output current, and the script prints `inl_pct`, the largest |x - xL| / 120 µA over every point of every window (the specification's glossary, section 3.1). A window holds both of its end points. The glossary writes the fitting range as ]x0, x1]. Leaving out the first point of each window read 0.0387 % instead of 0.0398 % at the worst point of the `signoff run` at commit d03e2a5 (ff, 100 °C, 1.08 V), and was not read again.

| Row | Limit | Worst value | Point | Window |
|---|---|---|---|---|
| inl | at most 1 % | 0.0397 % | ss, 20 °C, 1.08 V | Ipheff -150 to -30 µA |

The figure is from the `signoff run signoff/channel.toml` at commit 9af620f, judged on the schematic at the 18 points and at the crossings, where ss_low_passives repeats the worst point. `tests/test_inl.py` runs the post script on a synthetic transfer with a known quadratic term and reads its INL to within 1e-5 of the analytic value.

## Offset sink

The offset sink is the cell dac4, drawn from a SwitchedArray in `channel/rx_channel.py`. Its 15 bias units of 16/1 µm in two fingers sit in one common-centroid row with a dummy at each end, and their gates are on IREF. Every bias unit has its own switch unit of 5/0.15 µm, so bit k reaches IN through 2^k switch units in parallel and every unit sees the same switch drop. The switches are one-finger units because Magic's generator interleaves the gate contacts of several fingers shorter than 0.26 µm.

The dac bench (`benches/dac.sp`) takes Iphoff of each code as the photocurrent at which the output current equals its value at code 0000 with no photocurrent. It estimates Iphoff from one operating point at the code's nominal photocurrent and the dc gain, and then sweeps Iph from 4 µA below the estimate to 4 µA above it in 2 µA steps, so that Ipheff stays inside the operating range at every code. `benches/dac.py` interpolates the crossing in each sweep and prints `iphunit_ua`, the least-squares slope of Iphoff over the 16 codes, and `step_min_lsb`, the smallest step between neighbouring codes in units of that slope.

| Row | Limit | Worst value | Point |
|---|---|---|---|
| offset_unit | 20 to 32 µA | 23.663 µA | ss and ss_low_passives, 20 °C, 1.08 V |
| offset_monotonic | at least 0.5 LSB | 0.99997 LSB | ff, 20 °C, 1.08 V |
| offset_monotonic_mismatch | at least 0.5 LSB, 3σ below the mean | 0.916 LSB | ss |

iphunit_ua is greatest at ff, 100 °C, 1.32 V, with 24.258 µA. Without mismatch every step lies within 0.01 % of one LSB, so offset_monotonic can fail on the schematic only through a fault in the sink. The mismatch row is the one that the unit's size answers (design review S1). It runs 40 samples with fixed seeds at each locked corner, and the judged figure is the mean less 3σ.

| Corner | Mean | 3σ | Judged figure | Least sample |
|---|---|---|---|---|
| tt | 0.9690 LSB | 0.0528 LSB | 0.9162 LSB | 0.9195 LSB |
| ss | 0.9692 LSB | 0.0530 LSB | 0.9161 LSB | 0.9192 LSB |
| ff | 0.9729 LSB | 0.0461 LSB | 0.9268 LSB | 0.9297 LSB |

The figures of this section are from the `signoff run signoff/channel.toml` at commit 9af620f, judged on the schematic.

In the 120 samples the smallest step falls most often from code 0111 to 1000, from 1011 to 1100 and from 0011 to 0100, where the most units change. The unit keeps its size, since the judged figure leaves 0.42 LSB to the limit.

`tests/test_dac_crosscheck.py` compares iphunit_ua at tt, 20 °C, 1.2 V with a second method, the change of the output current from code 0000 to code 0001 at Iph = 0 divided by the dc gain. The bench gives 23.8546 µA and the second method 23.8513 µA, and the test allows 2 %.

## Start-up

The start-up bench (`benches/startup.sp`) ramps VDD, the 25 µA at IREF and the offset code 0110 from zero to full in 1 µs, with 150 µA of photocurrent into IN from t = 0. An op at the full supply gives IN's dc value, and `benches/startup.py` prints `startup_us`, the time from the start of the ramp after which IN stays within 5 mV of that value. The project row `startup` holds it under 5 µs at the slowest and the fastest point, the locked ss and ff corners at their own temperature and supply.

| Point | IN, dc | startup_us |
|---|---|---|
| ss, 20 °C, 1.08 V | 0.263 V | 0.983 µs |
| ff, 100 °C, 1.32 V | 0.348 V | 0.988 µs |

The table is from the `signoff run signoff/channel.toml` at commit 9af620f. The waveform below was read from runs of `signoff sim signoff/channel.toml startup --schematic --corner ss` and `--corner ff` before the cascode bias repair, which were not repeated. IN follows the ramp into its band about 15 ns before the ramp ends, with no overshoot and no ringing. Early in the ramp the bench's ideal photocurrent has nowhere to go, so it lifts IN through M1's body junction and XMF2's drain junction to 1.46 V at ss while VDD is at 0.31 V, and the sinks pull IN down to 64 mV at 0.58 µs once they turn on. The ideal source keeps its 150 µA at any voltage, which a photodiode does not, and the drawn layout will add the junction from M1's p-well to its deep n-well on VDD, which the schematic lacks and which clamps IN one diode drop above VDD. This part of the waveform is therefore the bench's worst case, and no row judges it.

## Junction areas

The table compares the worst values of the rows before and after the netlist gained junction areas, both with the former output mirror of 80/0.5 units and CapBank code 100. The first column is from `signoff run signoff/channel.toml` at commit 4183885, the second from the same command at commit 7f1f53e, which merged the junction areas. The headroom rows did not move, because junction capacitance does not change an operating point.

| Row | Without junction areas | With junction areas |
|---|---|---|
| gain_ac | 3.918 A/A at ss, 100 °C, 1.08 V | 3.918 A/A at ss, 100 °C, 1.08 V |
| bandwidth | 214.4 MHz at ff, 100 °C, 1.08 V | 200.5 MHz at ff, 100 °C, 1.08 V |
| settling | 8.44 ns at ss, 100 °C, 1.08 V | 8.59 ns at ss, 20 °C, 1.08 V |
| settling_code15 | 11.23 ns at ff, 100 °C, 1.08 V | 11.62 ns at ff, 100 °C, 1.08 V |
| gain_mismatch | no bench | -4.293 % at ss, over the limit |

## Gain mismatch and the output mirror

The pair bench (`benches/pair.sp`) holds two channels with independent mismatch and prints `mismatch_pct`, 200 (G1 - G2)/(G1 + G2), where each gain is the slope of the channel's output current between Ipheff -60 and +60 µA. The design target is a 3σ under 2.3 %, which leaves room for the error of a 3σ taken from 40 samples (design review R10). The table gives the mean and the 3σ of the 40 samples at each corner, read from the runs of the same `signoff run`. The judged figure is the bound of mean ± 3σ with the larger magnitude.

| Corner | Mean | 3σ | Judged figure |
|---|---|---|---|
| tt | +0.064 % | 1.263 % | +1.327 % |
| ss | +0.070 % | 1.388 % | +1.458 % |
| ff | +0.046 % | 0.872 % | +0.918 % |

The table is from the `signoff run signoff/channel.toml` at commit 9af620f. Before the cascode bias repair, the same run at commit c4d267a gave a 3σ of 1.298 % at tt, 1.385 % at ss and 0.977 % at ff, with means within 0.015 % of zero, and before the offset sink became dac4, at commit a059153, 1.561 %, 1.693 % and 1.172 %. The output mirror did not change in either step. The kit draws one random number for each device in the order of the netlist, so the eleven switch units that dac4 added ahead of the output mirror gave every later device other draws. The repair lowered the mirror's current by 4 to 7 % and changed the devices after it in the netlist, and how much of the last change each cause made was not traced. A 3σ taken from 40 samples has a standard error of about 11 %, and the 2.3 % target keeps its room for this spread.

At commit 9af620f, `python3 -m pytest -s tests/test_pair_crosscheck.py` ran the pair bench with the same 40 seeds at tt and read 1.263 %, as the run above does. The test compares that figure with the hand figure 1.12 · σunit · √2 · 3 from a Monte Carlo of the 120/1.1 unit at the A unit's current and drain voltage at Ipheff 0, which gave 1.333 %. The pair reads 0.95 times the hand figure here, and read 0.97 and 1.16 times it at the earlier commits named above, and the test fails a bench that is off by a factor of 2 in either direction.

### Unit study

`python3 studies/run_mirror_unit.py` runs a Monte Carlo of the 1:4 mirror alone with the kit's mismatch models, 200 mirrors a run with seed 1, at the A unit's lowest, middle and highest current at tt, ss and ff, with its drains held at the voltages of the channel with the 80/0.5 unit. The Output mirror unit study gives its bench and every table, from its run at commit 1302f34. The table below takes some of its units, with the largest pair 3σ (3·√2 times the σ of the 1:4 ratio) of the three corners, which is at ss for every unit, and the least saturation margin at the highest current, which is at ff.

| Unit W/L (µm) | C of five units | gm of A at tt low | Pair 3σ in the middle | Pair 3σ at the low end | Vds − Vdsat |
|---|---|---|---|---|---|
| 80/0.5 | 1.18 pF | 3.67 mS | 3.23 % | 4.53 % | 55 mV |
| 170/0.5 | 2.42 pF | 4.42 mS | 3.31 % | 4.14 % | 103 mV |
| 220/0.5 | 3.09 pF | 4.64 mS | 3.23 % | 3.91 % | 116 mV |
| 80/1.1 | 2.54 pF | 2.74 mS | 1.33 % | 2.01 % | -21 mV |
| 120/0.9 | 3.05 pF | 3.44 mS | 1.79 % | 2.52 % | 42 mV |
| 120/1.1 | 3.73 pF | 3.21 mS | 1.44 % | 2.07 % | 25 mV |
| 170/1.15 | 5.41 pF | 3.55 mS | 1.43 % | 1.97 % | 52 mV |

The channel's unit is 120/1.1 in eight fingers of 15 µm (`MIRROR_FINGER` and `MIRROR_FINGERS` in `channel/rx_channel.py`), with cascodes of the same width at L = 0.5 µm. The middle of the range is where the pair bench measures. The study's 25 mV of saturation margin is taken at the former drain voltages. In the channel the cascode bias sets the drains, and the row headroom_mirror judges the A unit's margin (section Headroom).

### Sizes tried

Each line below is one change of `channel/rx_channel.py` in a scratch copy of the tree after commit 7f1f53e merged the junction areas, and the sizes chosen were committed as 8112078 (80/1.1) and 32310e2 (120/1.1). Each was run with `signoff sim signoff/channel.toml pair --schematic --samples 40 --corner ss` and with the ac, step and headroom benches. These runs are recorded here and are not kept as a script. All are on the netlist with junction areas. The mismatch column gives the judged figure at ss, and the settling column settling_code15 at ff, 100 °C, 1.08 V. The fold margin is the least of the points run, which is at ff, 100 °C, 1.08 V. A blank cell was not run.

The first runs kept CapBank code 100.

| Output mirror unit | Cascodes and their bias | Mismatch at ss | Settling | Fold margin |
|---|---|---|---|---|
| 80/0.5 | 80/0.5 and 320/0.5, bias 25 µA on XRRC L = 2.0 | -4.29 % | 11.62 ns | 103.8 mV |
| 160/0.5 | as above | -4.49 % | | |
| 320/0.5 | as above | -4.13 % | | |
| 80/0.7 | as above | -2.95 % | | |
| 80/0.8 | as above | -2.54 % | | |
| 64/1.0 | as above | -1.87 % | | |
| 80/1.0 | as above | -1.99 % | 16.57 ns | 24.2 mV |
| 80/1.0 | at L = 1.0 like the unit, XMCR 10/1.0 | -1.82 % | 32.52 ns | 6.6 mV |
| 80/1.0 | bias 50 µA on XRRC L = 1.0 | | 12.48 ns | 22.8 mV |
| 80/1.0 | bias 100 µA on XRRC L = 0.5 | | 10.32 ns | 19.5 mV |
| 80/1.1 | bias 100 µA on XRRC L = 0.5 | -1.74 % | 10.51 ns | 3.1 mV |
| 80/1.1 | bias 100 µA on XRRC L = 0.6 | | 10.34 ns | 19.1 mV |
| 80/1.1 | bias 100 µA on XRRC L = 0.6, XMF2 900/0.35 | -1.76 % | 9.40 ns | 34.3 mV |

The last of these passed every row, but its gain fell to 3.848 A/A at ff, 100 °C, 1.08 V, and within one run of the ac bench there it read 3.884, 3.848 and 3.734 A/A for Ipheff of -150, 0 and +150 µA. An operating point with the kit's ff section at 100 °C, 1.08 V and Ipheff 0 showed XMF2 at 0.148 V drain-source voltage against a saturation voltage of 0.160 V, with a gds of 2.9 mS. D1 sat too high for the fold source. The runs below, with CapBank code 000, first raised the mirror's drains with wider cascodes, then moved the fold's room from XMF1 to XMF2 with a wider XMCD, and then lowered D1 with a wider unit.

| Output mirror unit | Cascodes, bias and fold source | Least gain_ac | Settling | Fold margin |
|---|---|---|---|---|
| 80/1.1 | 80/0.5 and 320/0.5, bias 100 µA on XRRC L = 0.6, XMF2 900/0.35 | 3.848 A/A | 7.34 ns | 34.3 mV |
| 80/1.1 | as above with cascodes 120/0.35 and 480/0.35 | 3.850 A/A | 6.36 ns | 42.7 mV |
| 80/1.1 | as above with cascodes 160/0.5 and 640/0.5 | 3.850 A/A | 6.72 ns | 43.9 mV |
| 80/1.1 | cascodes 80/0.5, XMCD 46/1.5 | 3.849 A/A | 9.18 ns | 67.9 mV |
| 80/1.1 | cascodes 80/0.5, XMCD 92/1.5 | 3.799 A/A | 9.97 ns | 97.9 mV |
| 120/1.1 | 120/0.5 and 480/0.5, bias 100 µA on XRRC L = 0.6, XMF2 900/0.35 | 3.915 A/A | 9.69 ns | 113.5 mV |
| 120/1.1 | as above with XMF2 600/0.35 | 3.904 A/A | 10.17 ns | 94.7 mV |
| 160/1.1 | 160/0.5 and 640/0.5, otherwise as the 120/1.1 line above | 3.935 A/A | 10.71 ns | 154.4 mV |

Wider cascodes raised NA at ff, 100 °C, 1.08 V and +150 µA from 0.247 to 0.300 V but left the gain where it was. A wider XMCD gave XMF2 more room only by taking it from XMF1. A wider mirror unit lowers D1 by its lower Vgs, which gives the fold source room at both devices. 120/1.1 brings the gain back to 3.915 A/A with 113.5 mV of fold margin, and keeps the pair's 3σ under 2.3 % at every corner. 160/1.1 gained 0.02 A/A of gain but cost bandwidth (114.1 MHz against 138.4 MHz) and left 64.7 mV of M1 margin and 5.3 mV of drain margin, so the channel takes 120/1.1.

A wider unit at L = 0.5 µm does not lower the mismatch, because it moves the unit toward weak inversion, where gm/Id rises about as fast as the threshold spread falls. A longer unit lowers gm/Id and the spread together, so L sets the mismatch.

The longer unit slowed the channel in two ways. The D1 pole moved down, as the unit study shows for the five units' gate capacitance and the A unit's gm (3.73 pF and 3.21 mS for 120/1.1 against 1.18 pF and 3.67 mS). In these runs, with the 80/1.1 unit and CapBank code 100, the lowest bandwidth fell from 200.5 to 144.3 MHz, and with the 120/1.1 unit and code 000 it was 138.4 MHz. The larger step came from the cascode bias node VBC. With the 80/1.0 unit and the bias at 25 µA, a 10 nF capacitor from one bias node to VSS at a time changed settling_code15 at ff, 100 °C, 1.08 V from 16.57 ns to 9.80 ns on VBC, and by less than 1.1 ns on PBC, PBF, PB, IREF, TAIL or VRI. The output's swing reaches VBC through the cascodes' gate-drain capacitance, and VBC recovered through XMCR and XRRC, as it now does through XMCR and XMCU. Raising the bias to 100 µA lowers that node's resistance about fourfold, and cascodes scaled in L like the unit doubled its capacitance.

## CapBank code

`CAPBANK_CODE` in `channel/rx_channel.py` is the code with the shortest settling at the 1.0 pF diode. `studies/capbank_code.sh` runs the step bench on the schematic at the 18 points for each code, and the table gives the worst settling of each code with its point. The first two columns were recorded at commit 8c88287 from its runs on scratch copies after commit 7f1f53e merged the junction areas, the first with the former 80/0.5 unit and the second with the 120/1.1 unit and its bias. The third was recorded at commit da2c408 from its run on the tree of its parent, e2841b4, with the replica IN reference and XRRC at 0.55 µm, before the offset sink became dac4. That run covers the crossings as well and took 9 min 22 s with `JOBS=8`. At commit c4d267a code 000 reads 8.68 ns at the same point.

| C0 C1 C2 | 80/0.5 unit | Point | 120/1.1 unit | Point | Replica IN reference | Point |
|---|---|---|---|---|---|---|
| 0 0 0 | 10.41 ns | ff, 100 °C, 1.08 V | 8.00 ns | ss, 100 °C, 1.32 V | 8.66 ns | ss_low_passives, 20 °C, 1.08 V |
| 1 0 0 | 8.59 ns | ss, 20 °C, 1.08 V | 9.21 ns | ss, 100 °C, 1.32 V | 9.29 ns | ss, 100 °C, 1.32 V |
| 0 1 0 | 9.85 ns | ss, 100 °C, 1.08 V | 10.62 ns | ss, 100 °C, 1.32 V | 10.55 ns | ss, 100 °C, 1.32 V |
| 1 1 0 | 11.10 ns | ss, 100 °C, 1.08 V | 11.77 ns | ss, 100 °C, 1.32 V | 11.67 ns | ss, 100 °C, 1.32 V |
| 0 0 1 | 12.16 ns | ss, 100 °C, 1.08 V | 12.75 ns | ss, 100 °C, 1.32 V | 12.66 ns | ss, 100 °C, 1.2 V |
| 1 0 1 | 13.08 ns | ss, 100 °C, 1.08 V | 13.62 ns | ss, 100 °C, 1.08 V | 13.54 ns | ss, 100 °C, 1.2 V |
| 0 1 1 | 13.88 ns | ss, 100 °C, 1.08 V | 14.45 ns | ss, 100 °C, 1.08 V | 14.33 ns | ss, 100 °C, 1.08 V |
| 1 1 1 | 14.60 ns | ss, 100 °C, 1.08 V | 15.18 ns | ss, 100 °C, 1.08 V | 15.07 ns | ss, 100 °C, 1.08 V |

With the resized mirror and the faster cascode bias, code 000 settles fastest, so `CAPBANK_CODE` is now 000 and the CapBank adds no capacitance on G1 at the 1.0 pF diode. Settling grows with every code above it. Code 111 misses the 15 ns limit with the 1.0 pF diode, at three points in the second run and at four in the third. The larger codes were meant for larger diode capacitances. The CapBank study below runs them from 0.8 to 1.2 pF, where code 000 stays the best.

## CapBank study

The specification allows a diode capacitance from 0.8 to 1.2 pF. The CapBank study runs the step bench of the settling row at 0.8, 1.0 and 1.2 pF for every CapBank code, and takes for each capacitance the code whose worst settling over the 18 points is least. `benches/step.sp` sets the diode capacitance by the parameter `cdiode`, 1 pF unless a run sets it. `signoff sim signoff/channel.toml step --schematic --corner tt -j 2` wrote the same waveforms, byte for byte, before and after the parameter was added.

`studies/capbank_study.py` runs the bench with ngspice on `netlist/rx_channel.spice`, with the kit's cards of each corner taken as `tests/benchrun.py` takes them. It runs the code-0110 step at the 18 points of the settling row, 432 runs, and then the best code of each capacitance at the five crossings, each at its own temperature and supply, 15 runs. Each run prints its supply, offset code, CapBank code and diode capacitance back from the circuit, and the study stops on a run whose values or analysis temperature differ from those asked for, on any error or warning of ngspice other than the kit's own, and on any error of `benches/settle.py`. Its figures are settle_ns as settle.py prints it.

```sh
python3 studies/capbank_study.py -j 5 --out build/studies/capbank
```

The tables below are from that command at commit 2f641ed, whose channel is that of 9af620f, with five ngspice processes of one thread each on a machine that other jobs shared. The 432 runs took 16 min 37 s and the crossings 42 s. The same command at commit f61a746, before the cascode bias repair, gave code 000 as the best code at each capacitance as well, with a worst settling of 8.286, 8.576 and 9.041 ns. At 1.0 pF the study repeats the settling figures of the sections Crossings and Gain, bandwidth and settling.

| Diode capacitance | Best code C0 C1 C2 | Worst settling | Point | Worst at the crossings | Crossing |
|---|---|---|---|---|---|
| 0.8 pF | 0 0 0 | 5.815 ns | ff, 100 °C, 1.08 V | 5.815 ns | ff_low_vdd |
| 1.0 pF | 0 0 0 | 7.158 ns | ss, 20 °C, 1.2 V | 7.060 ns | ss_high_vdd |
| 1.2 pF | 0 0 0 | 7.841 ns | ss, 100 °C, 1.32 V | 7.457 ns | ss_high_vdd |

Every capacitance has a code that meets the 15 ns limit, and code 000, which `CAPBANK_CODE` sets, is the best at each. It leaves at least 7.1 ns to the limit at the 18 points and at the crossings. The table below gives the worst settling of every code over the 18 points.

| C0 C1 C2 | 0.8 pF | Point | 1.0 pF | Point | 1.2 pF | Point |
|---|---|---|---|---|---|---|
| 0 0 0 | 5.815 ns | ff, 100 °C, 1.08 V | 7.158 ns | ss, 20 °C, 1.2 V | 7.841 ns | ss, 100 °C, 1.32 V |
| 1 0 0 | 8.506 ns | ss, 100 °C, 1.2 V | 8.647 ns | ss, 20 °C, 1.08 V | 8.770 ns | ss, 20 °C, 1.08 V |
| 0 1 0 | 10.197 ns | ss, 100 °C, 1.2 V | 10.282 ns | ss, 100 °C, 1.2 V | 10.378 ns | ss, 100 °C, 1.08 V |
| 1 1 0 | 11.541 ns | ss, 100 °C, 1.08 V | 11.678 ns | ss, 100 °C, 1.08 V | 11.819 ns | ss, 100 °C, 1.08 V |
| 0 0 1 | 12.674 ns | ss, 100 °C, 1.08 V | 12.842 ns | ss, 100 °C, 1.08 V | 13.012 ns | ss, 100 °C, 1.08 V |
| 1 0 1 | 13.638 ns | ss, 100 °C, 1.08 V | 13.839 ns | ss, 100 °C, 1.08 V | 14.042 ns | ss, 100 °C, 1.08 V |
| 0 1 1 | 14.475 ns | ss, 100 °C, 1.08 V | 14.712 ns | ss, 100 °C, 1.08 V | 14.946 ns | ss, 100 °C, 1.08 V |
| 1 1 1 | 15.207 ns | ss, 100 °C, 1.08 V | 15.482 ns | ss, 100 °C, 1.08 V | 15.750 ns | ss, 100 °C, 1.08 V |

From code 100 upward each step of the code adds 0.7 to 1.7 ns to the worst settling, while the diode capacitance moves the worst settling of each of these codes by less than 0.6 ns, and that of code 000 by 2.0 ns. Code 111 misses the limit at every capacitance, by 0.207, 0.482 and 0.750 ns, all at ss, 100 °C, 1.08 V. Before the repair it missed by 0.077 ns at 1.0 pF and 0.340 ns at 1.2 pF and met it at 0.8 pF. The larger codes were meant for larger diode capacitances than the specification allows, and the channel runs at code 000, so no row runs code 111.

At the crossings the best code of each capacitance settles as below.

| Crossing | 0.8 pF | 1.0 pF | 1.2 pF |
|---|---|---|---|
| ss_high_vdd, 20 °C, 1.32 V | 5.003 ns | 7.060 ns | 7.457 ns |
| ff_low_vdd, 100 °C, 1.08 V | 5.815 ns | 5.995 ns | 6.178 ns |
| ss_low_passives, 20 °C, 1.08 V | 5.284 ns | 5.325 ns | 5.452 ns |
| ss_low_passives_hot, 100 °C, 1.08 V | 5.786 ns | 5.991 ns | 6.188 ns |
| ff_high_passives, 100 °C, 1.32 V | 5.766 ns | 5.923 ns | 6.096 ns |

The best code was expected to grow with the diode capacitance. It does not in this run, where code 000 is the best at every capacitance by at least 0.9 ns. The run at commit f61a746 found the waveform effects behind that, overshoot of the rising edge that grows with the diode capacitance, a slow tail of the falling edge at code 111, and a late rise of about 1 % at ss_low_passives_hot that moved the settling figure by 2.4 ns where it met the band edge. Those were read from the waveforms of that run with the functions of `benches/settle.py` applied to each edge, in a scratch script that is not kept, and were not read again after the repair.

## Layout

rx_channel is drawn from its Composite on the floorplan of `channel_floorplan()` in `channel/rx_channel.py`, as five rows of blocks between routing channels. The bottom row holds the offset sink dac4 at the left edge, then the reference diode XMREF and the sinks XMTAIL, XMNB, XMNF and XMNC beside it, and the output mirror at the right edge. The second row holds M1 in its tub over dac4 with the level shift XMSH1 and the input sink XMIB beside it, the booster, the PMOS sources of the level shifts, and the output block's cascodes and cascode bias over the mirror. The third row holds the PMOS sources XMLOAD, XMPB and XMPC and the CapBank, and the fold source runs along the top in its ntap ring. dac4, capbank3, the fold source and the output mirror are parts with their own subcells and rings, and every other device is a single cell.

![rx_channel layout](figures/rx_channel.png)

The picture is made by `python3 studies/layout_picture.py` from `build/gds/rx_channel.gds`.

VSS is routed in three branches that meet only beside VSS's label. VSS_OUT carries the output mirror, VSS_BIAS the reference diode, the sinks, dac4, XMRS and XMCU, and VSS_BODY the bodies that carry no DC current, among them the B cascode's. A source of a sink 1 mV from XMREF's moves the sink's current by about 2 %, so VSS_BIAS takes 16 tracks of metal 2 (10.9 µm) rather than the one that its 1.1 mA needs for electromigration, and the sinks sit beside XMREF so that the bias current runs along the bus past all of them together.

`python3 studies/channel_layout.py` at commit 6efe0ca gave these figures. The capacitances are those of a flat Magic extraction with every capacitance kept, wires and wells to the substrate and to every other net. The junctions of the devices' diffusions are in the device models and not in these figures. The resistances come from Magic's resistance extraction, from VSS's label to the farthest source of each branch, and the shared figure is the worst of every pair of a source of VSS_OUT and one of VSS_BIAS.

| Figure | Value |
|---|---|
| Cell | 262.4 × 151.7 µm |
| IN | 139.5 fF |
| G1 | 121.1 fF |
| D1 | 386.3 fF |
| VSS_OUT, label to the farthest mirror source | 95.7 Ω |
| VSS_BIAS, label to the farthest bias source (XMRS) | 109.8 Ω |
| Shared by VSS_OUT and VSS_BIAS | 0.221 Ω |

A hand estimate of IN's capacitance from Magic's areas of each layer on IN and the kit's plate and fringe capacitances, with the p-well of M1's tub, gives 101.6 fF, 0.73 of the extracted figure. IN's 93.5 µm² of diffusion is in the device models and in neither figure, so the input capacitance against its budget of 0.3 pF above the photodiode is not judged here.

The two branches share 0.221 Ω, over the 0.2 Ω that the layout rules allow, and the case stands as a listed miss (`miss:rx_channel:shared_vss`). The worst pairs join a mirror source with a source of dac4's units. The farthest figures of both branches hold the resistance of the source diffusion and its contacts from the device's terminal in the extraction. Two of the five source stripes of every mirror unit, the end stripes, read 95.7 Ω where the inner three read 10.2 Ω, although the end stripes carry the same contacts and via columns. This was not explained.

`python3 -m channel.source_drops --bias` at commit e68693b sinks each bias device's nominal current, and the output mirror's 2.75 mA, at the finger sources of Magic's resistance extraction of the drawn channel, and prints each source's mean drop above VSS's label. A copy whose source lies above XMREF's has less gate drive than the diode it copies, and the current error is that difference times gm/Id of one bias unit, 15.47 /V from one ngspice op at tt, 20 °C, 1.2 V. XMRS and XMCU copy nothing, and their drops are given alone. The same command on a scratch copy with VSS_BIAS on one track and the former channel heights read XMREF 34.9 mV above the label and the copies from -7.2 to +5.3 mV from it.

| Device | Current | Drop, code 1111 | From XMREF | Current error | From XMREF, code 0110 |
|---|---|---|---|---|---|
| XMREF | 25 µA | 5.40 mV | 0 | 0 | 0 |
| XMIB | 350 µA | 7.93 mV | +2.53 mV | -3.9 % | +2.19 mV |
| XMTAIL | 50 µA | 5.63 mV | +0.23 mV | -0.4 % | +0.28 mV |
| XMNB | 25 µA | 5.19 mV | -0.21 mV | +0.3 % | -0.15 mV |
| XMNF | 62.5 µA | 5.65 mV | +0.25 mV | -0.4 % | +0.34 mV |
| XMNC | 25 µA | 5.01 mV | -0.39 mV | +0.6 % | -0.27 mV |
| dac4 | 375 µA at 1111, 150 µA at 0110 | 8.17 mV | +2.77 mV | -4.3 % | +1.44 mV |
| XMRS | 25 µA | 7.43 mV | | | |
| XMCU | 100 µA | 14.05 mV | | | |

The input bias sink and the offset sink, the two large currents, sit 2.5 and 2.8 mV above the diode, so on the drawn channel Ib reads about 3.9 % and Iphoff about 4.3 % low at code 1111, by this first-order figure. Most of the difference lies between the bias track and the two blocks' own sources, along their pin wires and the metal 1 source buses inside the blocks. XMCU's 14 mV raises NRC and VBC by about as much. These are not yet judged by any row on the extracted netlist.

One point was simulated on signoff's RC netlist of the drawn channel, outside CI, with `python3 studies/extracted_cost/configs.py` and `signoff sim build/extracted_cost/channel_klu.toml ac headroom --corner tt --at temp=20 --at vdd=1.2` at commit d3c1a83, against the schematic's figures of the `signoff run` of the same commit. Iphoff reads 3.1 % low, where the offset sink's source drop at code 0110 gives 2.2 % by the first-order figure above, and the bandwidth reads 26 % lower. What sets the bandwidth's loss was not traced. The rows are not judged at the other 17 points or the crossings.

| Figure at tt, 20 °C, 1.2 V | Schematic | RC netlist |
|---|---|---|
| Iphoff at code 0110 | 143.32 µA | 138.88 µA |
| gain_ac | 3.9585 A/A | 3.9113 A/A |
| bandwidth | 161.5 MHz | 119.6 MHz |
| headroom_in | 64.25 mV | 75.02 mV |
| headroom_drains | 13.58 mV | 11.58 mV |
| headroom_mirror | 64.82 mV | 81.45 mV |

Items of the layout that are not met or not checked yet:

| Item | State |
|---|---|
| VSS branches share at most 0.2 Ω | 0.221 Ω, listed miss |
| IN on the left edge, OUT on the right, VDD along the top, VSS along the bottom | not met: each port's label lies on its track right of the net's wires, as the router places it |
| IN, G1 and D1 on the shortest tracks, no track of OUT or VDD beside IN | not checked |
| Bias copies at the reference diode's source voltage | not met: XMIB +2.5 mV and dac4 +2.8 mV at code 1111 |
| Rows simulated on the extracted netlist | not run in CI, see the README, Sign-off |
