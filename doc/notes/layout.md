# Drawn first integrator

## Design

loop1 (Rin, C1, the reset switches, opamp1 and DAC cells A and B) is drawn by layout/loop1.tcl, which places every device from the kit's Magic generators and wires them in rows with shared horizontal tracks between the rows and trunks along the left edge. `make layout` writes build/layout/loop1.gds, and scripts/extblock.py adds the EXTBlock layer over every rppd, which Magic leaves out. The core is 202 um by 349 um (loop1.area_um2 = 70,255 um2, signoff/loop1.toml), against a plan of 0.1 mm2.

| part | as drawn |
| --- | --- |
| opamp1 input pair | two 15u/3u fingers a side, D M1 M2 M2 M1 D |
| DAC elements of A and B | each element two series 20u halves, D A B B A D in the NMOS row and in the PMOS row |
| Rin | six 29.28 um segments a leg, the legs alternating |
| Rs (opamp1 CMFB sense) | twenty 58.74 um segments a leg, the legs alternating |
| C1 | sixteen 17.76 um MIM units a leg, eight columns of four in the order P N N P P N N P |
| Cc | four 15.77 um units a side |

The schematic lists the fingers, segments and units as drawn. The models move the threshold with finger width and length, so four 7.5u fingers sit 34 mV above one 30u device at 10 uA, and two series 20u halves carry up to 6.5% less than one 40u device. The bias diodes of the DAC lines are therefore drawn as the elements are (circuit/bias.spice), which brought the elements back to 1.552 uA (NMOS) and 1.548 uA (PMOS) at tt (dac_match, schematic bias with the drawn element, on ec69df2).

The two legs are routed as mirrors of each other. The spine holds, from the left, the DAC elements' drains nd and pd between static lines, then the DAC logic with every +1 net on one side of the zero-state nets and every -1 net on the other, then the loop and opamp1 nets in the mirrored order vss xop_zn xop_xn u1n sp inp xop_cms inn sn u1p xop_xp xop_zp vdd. Tracks keep the spine's order in every channel. The DAC switches have a row of their own, so only nd, pd, sp, sn and vcm run in the channel above them. The C1 row sits between the switch row and the resistor row, so that the channels on both sides carry all four loop nets, and every C1 bus spans the whole array. In the extracted netlist sp-u1n and sn-u1p, which lie across C1, read 86.4 fF and 84.9 fF, and the wiring adds up to 2.3 pF.

## Checks

`signoff run signoff/loop1.toml` runs DRC (the kit's KLayout deck), LVS (137 devices and 16 ports), the C-only extraction (2.3 pF of wiring) and three rows on the extracted core: pm_loop1 (locked), cm_rejection (a common-mode input at 8 kHz through 10 kOhm a leg against the differential U1 it gives, at least 60 dB) and pulse_symmetry (below). smashadc.stb makes the stability bench's probe copy from the extracted loop1 by moving the output stage of opamp1 (the drivers whose gates are on xop_xp, xop_xn or bias, and the Miller capacitors) onto the probe nodes, so the margin includes the wiring.

The row pulse_symmetry drives cell A, cell B and both with twenty alternate +1 and -1 codes (bench/pulse_loop1.sp) and takes the drift of U1 over each burst against twenty times its first step. The extracted core reads 0.042% to 0.079% over the three corners against at most 0.2%. The layout before the DAC switches had a row of their own read 1.5% to 1.7% at tt.

A C1 leg drawn one unit short (tests/faults/loop1_c1_short.patch) reads 24.3 dB and fails cm_rejection at every corner. It also fails LVS.

## Design failures

- Cells placed at the wrong size. Magic writes some generated cells at another magscale and with a checkpaint box, so sizes read in 5 nm units with the checkpaint included misplaced them. Fix: the script reads the scale line and skips checkpaint.
- u1p shorted to u1n (LVS). getcell left the MIM columns off their boxes. Fix: each instance is moved to its measured box.
- The two Rin legs shorted, and M2 spacing errors at 0.5 um gate straps. The generators' own vias put Metal2 on every rppd head and broke spacing at viagate. Fix: vias 0 and viagate 0 in the generators, and the script draws those vias.
- Latch-up rule LU.a (P+ in NWell more than 20 um from a tap). Fix: every transistor hangs from its row's tap, and a tap column stands beside every PMOS wider than 12 um.
- The op check of stb_loop1 failed on the first extraction. The fingers shift the threshold (above), and the schematic still had single devices. Fix: the schematic lists the fingers as drawn.
- cm_rejection read 45.4, 46.3 and 44.5 dB at tt, slow_cold and fast_hot on the first extraction (sp-u1n 97.5 fF against sn-u1p 40.4 fF, inp-sn 2.9 fF with nothing on inn-sp). A first rerouting with the trunks in mirrored order and both C1 legs taken to the channel below read 56.8 to 58.4 dB (sp-vss 57.6 fF against sn-vss 40.3 fF), and moving the C1 row below the resistors read 57.8 to 59.4 dB. Joining the sn leg above the array and the sp leg below it, with both leaving on the array's left, gave 64.2 to 65.9 dB (signoff run of loop1.toml on 3344c63).
- With the extracted loop1 in the whole modulator, the sine read 60.1, 56.4 and 64.9 dB at tt, slow_cold and fast_hot, with HD2 at -60.3, -56.5 and -66.3 dBc, and the DC points parted by 0.9% between positive and negative inputs (inl 0.095% of full scale at tt), against 88.5 dB at tt with the schematic loop1 (`.ci/run` of 215e985). A 1280-sample tt sine at 3.2 kHz, run outside CI on the same commit, read HD2 at -60.9 dBc with the extracted loop1 and -98.1 dBc with the schematic loop1, so the layout caused it. The first suspect, opamp1's unmirrored wiring, was wrong. A bench of loop1 alone that drives cell A, cell B or both with twenty alternate +1 and -1 codes (now bench/pulse_loop1.sp) showed the integrator creeping by 1.5% to 1.7% of a step per pair on the extracted core and by 0.06% to 0.08% on the schematic. Grounding groups of the extracted coupling capacitors in copies of the netlist placed it in the DAC cells: with the couplings between DAC nets taken to ground, the creep fell to the schematic's, and a short sine read HD2 at -103.4 dBc, while grounding opamp1's couplings changed nothing. Two routes caused it. The drains nd and pd of the DAC elements ran beside logic nets (xa_ln 10.6 fF to xa_nd against 0.45 fF from xa_hn), because the switches shared a row with the logic and the trunks were in alphabetical order. A logic edge coupled into nd or pd lands on sp or sn by the code's sign, so +1 and -1 pulses carried different charge. Once nd and pd were clear, nets of the +1 path still ran beside nets of the -1 path (xa_h 21.6 fF to xa_ln against 0.27 fF from xa_l to xa_hn), which moved one edge and not its mirror. Fix: the DAC switches have a row of their own, nd and pd come first on the spine between static lines, and the logic trunks keep every +1 net on one side of the zero-state nets and every -1 net on the other. Rzn is drawn upside down and Cc's n column is joined above, so that each of xop_xp, xop_xn, xop_zp and xop_zn lies in one channel. The creep is now 0.042% to 0.079% over the corners (row pulse_symmetry, signoff run of loop1.toml), and the 1280-sample tt sine reads HD2 at -93.2 dBc with the new extraction (both outside CI, on the working tree before the commit that holds the fix).
- Merging each rppd chain of the extracted netlist into one device, with the heads' resistance kept, gave the same pulse drift and cost the same: a 152-clock tt sine took 286 s merged and 284 s as extracted. The cost per clock does not come from the 52 resistor segments.
