# Drawn first integrator

## Design

loop1 (Rin, C1, the reset switches, opamp1 and DAC cells A and B) is drawn by layout/loop1.tcl, which places every device from the kit's Magic generators and wires them in rows with shared horizontal tracks between the rows and trunks along the left edge. `make layout` writes build/layout/loop1.gds, and scripts/extblock.py adds the EXTBlock layer over every rppd, which Magic leaves out. The core is 201 um by 342 um (loop1.area_um2 = 68,636 um2, signoff/loop1.toml), against a plan of 0.1 mm2.

| part | as drawn |
| --- | --- |
| opamp1 input pair | two 15u/3u fingers a side, D M1 M2 M2 M1 D |
| DAC elements of A and B | each element two series 20u halves, D A B B A D in the NMOS row and in the PMOS row |
| Rin | six 29.28 um segments a leg, the legs alternating |
| Rs (opamp1 CMFB sense) | twenty 58.74 um segments a leg, the legs alternating |
| C1 | sixteen 17.76 um MIM units a leg, eight columns of four in the order P N N P P N N P |
| Cc | four 15.77 um units a side |

The schematic lists the fingers, segments and units as drawn. The models move the threshold with finger width and length, so four 7.5u fingers sit 34 mV above one 30u device at 10 uA, and two series 20u halves carry up to 6.5% less than one 40u device. The bias diodes of the DAC lines are therefore drawn as the elements are (circuit/bias.spice), which brought the elements back to 1.552 uA (NMOS) and 1.548 uA (PMOS) at tt (dac_match, schematic bias with the drawn element, on ec69df2).

The two legs are routed as mirrors of each other: the loop nets keep the spine order vss u1n sp inp inn sn u1p vdd, the C1 row sits between the DAC switch row and the resistor row so that the channels on both sides carry all four loop nets, and every C1 bus spans the whole array. In the extracted netlist sp-u1n and sn-u1p, which lie across C1, read 85.1 fF and 83.9 fF.

## Checks

`signoff run signoff/loop1.toml` runs DRC (the kit's KLayout deck), LVS (137 devices and 16 ports), the C-only extraction (2.3 pF of wiring) and two rows on the extracted core: pm_loop1 (locked) and cm_rejection (a common-mode input at 8 kHz through 10 kOhm a leg against the differential U1 it gives, at least 60 dB). smashadc.stb makes the stability bench's probe copy from the extracted loop1 by moving the output stage of opamp1 (the drivers whose gates are on xop_xp, xop_xn or bias, and the Miller capacitors) onto the probe nodes, so the margin includes the wiring.

A C1 leg drawn one unit short (tests/faults/loop1_c1_short.patch) reads 24.3 dB and fails cm_rejection at every corner. It also fails LVS.

## Design failures

- Cells placed at the wrong size. Magic writes some generated cells at another magscale and with a checkpaint box, so sizes read in 5 nm units with the checkpaint included misplaced them. Fix: the script reads the scale line and skips checkpaint.
- u1p shorted to u1n (LVS). getcell left the MIM columns off their boxes. Fix: each instance is moved to its measured box.
- The two Rin legs shorted, and M2 spacing errors at 0.5 um gate straps. The generators' own vias put Metal2 on every rppd head and broke spacing at viagate. Fix: vias 0 and viagate 0 in the generators, and the script draws those vias.
- Latch-up rule LU.a (P+ in NWell more than 20 um from a tap). Fix: every transistor hangs from its row's tap, and a tap column stands beside every PMOS wider than 12 um.
- The op check of stb_loop1 failed on the first extraction. The fingers shift the threshold (above), and the schematic still had single devices. Fix: the schematic lists the fingers as drawn.
- cm_rejection read 45.4, 46.3 and 44.5 dB at tt, slow_cold and fast_hot on the first extraction (sp-u1n 97.5 fF against sn-u1p 40.4 fF, inp-sn 2.9 fF with nothing on inn-sp). A first rerouting with the trunks in mirrored order and both C1 legs taken to the channel below read 56.8 to 58.4 dB (sp-vss 57.6 fF against sn-vss 40.3 fF), and moving the C1 row below the resistors read 57.8 to 59.4 dB. Joining the sn leg above the array and the sp leg below it, with both leaving on the array's left, gave 64.2 to 65.9 dB (signoff run of loop1.toml on 3344c63).
- With the extracted loop1 in the whole modulator, the sine read 60.1, 56.4 and 64.9 dB at tt, slow_cold and fast_hot, with HD2 at -60.3, -56.5 and -66.3 dBc, and the DC points parted by 0.9% between positive and negative inputs (inl 0.095% of full scale at tt), against 88.5 dB at tt with the schematic loop1 (`.ci/run` of 215e985). Even-order distortion needs an asymmetry between the legs, and the schematic has none. The loop nets were mirrored, but opamp1's own wiring was not: in the extracted netlist xop_zp couples 9.0 fF to u1n against 0.3 fF from xop_zn to u1p, xop_xp 3.3 fF to u1n against 0.8 fF from xop_xn to u1p, and xop_ct 5.1 fF to u1p against 0.1 fF to u1n. An asymmetric settling of the virtual grounds after each DAC edge would lose a different charge through Rin on positive and negative pulses, and about 5 fC of 760 fC gives the 0.9%. This is the suspect, not yet shown. A likely route for it is in layout/loop1.tcl: the Cc and Cs arrays share the routine of C1, which joins one leg above its array and the other below, so xop_zp and xop_zn run past different neighbours in their channels. A 1280-sample tt sine at 3.2 kHz on 215e985, run outside CI, read HD2 at -60.9 dBc with the extracted loop1 and -98.1 dBc with the schematic loop1 of the same commit, so the cause lies in the layout and not in the fingered schematic. Not mended yet. The same pair of runs cost 1.7 s a clock each, so the extra cost also comes from the segmented schematic (52 rppd where there were 4, each with internal nodes), not only from the wiring capacitors.
