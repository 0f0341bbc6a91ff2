Core layout
===========

The core's leaf cells are drawn by one KLayout Python script from the kit's PCells. Every device is placed and
every wire is drawn by coordinates, and each cell is written as its own top cell with its ports labelled on
metal.

Building and checking
---------------------

Run ``make layout`` to write ``build/layout/CELL.gds`` for each cell, and ``make layout-png`` to renew the
pictures in this folder. The drawing of each cell is in ``layout/CELL.py``, and the shared functions (PCells,
rectangles and paths on named layers, via stacks, tie rings, channels of tracks with vss guards, port labels,
matched units, chains of series segments, common-centroid grids, and single and double rows of devices) are in
``layout/primitives.py``. You check the cells with::

    signoff run signoff/camdelta_core.toml --only drc,lvs,pex -v

and write the extracted netlist of one cell with ``signoff extract signoff/camdelta_core.toml idac``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - arrangement
     - area (um2)
     - wiring (fF)
   * - integrator_cint
     - eight 6.25 pF cap_cmim units
     - two rows of four, BAAB under ABBA, bottom plates to Metal4 buses under the rows, top plates to TopMetal2
       buses over them
     - 37033
     - 624.6
   * - integrator_reset
     - seven small MOS
     - nmos row, gate channel, pmos row, with substrate and well ties
     - 315
     - 21.5
   * - integrator_ota
     - 53 MOS and four MIM capacitors
     - eight levels centred on a spine of Metal3 columns, each in its own guard ring (CMFB tail, bias and CMFB
       pair, pseudo-resistor pairs, sinks and NMOS cascodes, input pair, boost amplifiers, pair tail, PMOS
       loads), capacitors over the rows beside the spine
     - 15922
     - 886.1
   * - idac
     - 52 MOS, six dummy fingers and four rppd halves
     - steering logic and N mirror side by side, P cascodes, P pair and its resistors above them, supplies on
       Metal4 risers
     - 19373
     - 1219.1
   * - bias
     - 53 MOS drawn as 68 PCells, 16 dummy fingers and 13 rppd pieces
     - six levels centred on a spine of Metal3 columns (resistors, half stacks, two double rows of long stacks,
       cascodes with the PMOS cascodes and vocm diodes, PMOS pair), each in its own guard ring
     - 80334
     - 4131.6
   * - cmloop_core
     - 104 MOS, most of them segments of abutted chains, dummy fingers and rows, and two MIM capacitors
     - seven levels on a spine of Metal3 columns, the output sinks and sources each in a cross quad with dummy
       rows along its edges, the DDA's four devices in one common-centroid row, the Miller plates over the
       middle rows
     - 39922
     - 1476
   * - comparator
     - 46 MOS and ten dummy fingers
     - four levels in tie rings, centred on the comparator's axis (preamplifier pair, preamplifier loads, latch
       NMOS, latch PMOS and precharge), the set-reset latch in an nmos and a pmos row on top, supplies on Metal3
       risers at the left
     - 5775
     - 193.6

The pictures in this folder show the cells as drawn. Areas and wiring capacitances are signoff's CELL.area_um2
and CELL.wiring_fF from ``signoff run signoff/camdelta_core.toml`` in the CI run at commit 5cb2f64, 198,674 um2
for the seven cells together, except Cint's wiring, which is from the CI run at commit 67e069e. The couplings and
node wirings quoted below are from ``signoff extract`` on the same drawings, Cint's on the drawing of 67e069e.

Matching in the OTA
-------------------

The OTA is drawn as eight levels stacked over each other and centred on a spine of Metal3 columns. The n half's
nets (foldn, outn, boostn_out and the like) have their columns left of the shared ones and the p half's nets
have theirs mirrored on the right, so the tracks of both halves run the same lengths. The CMFB tail, the sinks
and the pair tail are double rows, whose lower and upper rows share one source and drain channel. The sinks and
NMOS cascodes sit directly under the input pair and the boost amplifiers directly over it, which keeps foldn
and foldp to 52.8 and 59.8 fF of wiring.

The groups are placed as follows:

.. list-table::
   :header-rows: 1

   * - devices
     - order
     - dummies
   * - input pair, sixteen 2 x 10/1 units
     - ABBAABBAABBAABBA
     - one finger tied to vdd at each end
   * - folding sinks XMNS1/2 (A, B), ten 5 x 2/2 units, and NMOS cascodes XMNC1/2 (a, b), 2/1 halves
     - ABBAABBAAB folded over two rows with the cascodes as a cross quad at the end, A B B A A a b under
       B A A B B b a
     - one finger tied to vss at each row end
   * - PMOS sources XMPS1/2 (A, B) and cascodes XMPC1/2 (a, b), 2/2 fingers and 4/1 halves
     - a b A B B D A A B b a, all four centred on the middle dummy
     - one finger tied to vdd at each end and in the middle
   * - CMFB pair and both boost pairs, halves
     - ABBA
     - none

The CMFB pair stands in the bias level under the spine, between the sense capacitors XCSN and XCSP. vcms runs
between two vss tracks in every channel it uses and between two vss columns in the spine, and the sense
capacitors' bottom plates lie over a vss plane on Metal4. The extracted sense node couples 1.45 fF to outn,
1.44 fF to outp and 0.12 fF to dbp. The CMFB loop's break point (cmfb_out, load_gate) and the two boost loops'
break points (boostn_out, boostn_gate, boostp_out, boostp_gate) are separate pins, joined in
ip/integrator.spice.

Matching in Cint
----------------

The eight 6.25 pF units stand in two rows of four, BAAB under ABBA, so both capacitors have their centroid at the
middle of the array. Each row's bottom plates drop onto two Metal4 buses under the row, and its top plates rise to
two TopMetal2 buses over it. The rows swap the places of the A and B buses, and vertical lines join the rows at
the sides, A on the left and B on the right. In the extracted cell (``signoff extract``) the wiring adds 22.3 fF
from inp to outn and 20.9 fF from inn to outp, 100 fF between the two inputs and 70 fF between the two outputs.

Matching in the DAC
-------------------

The N reference stack (XMN0) and the N unit stack (XMN1) are drawn as sixteen 19/10 segments in two rows of
eight. The drain-end row holds segments 1 to 4 and the source-end row segments 5 to 8, each row in the order
ABBAABBA with every segment beside its partner, so both stacks have their centroid at the middle of each row. A
single 9.5/10 finger tied to vss stands at each end of both rows. The cascodes XMNC0 and XMNC1 stand at the left
end of the upper row, and a substrate ring surrounds the mirror.

The P pair (XMP0 and XMP1) is drawn as twenty single 9/10 fingers in two rows, ABBAABBAAB under BAABBAABBA, with
a dummy finger tied to vdd at each row end and well ties between the fingers, inside a well ring on vdd. Each
rppd of the pair is drawn as two series halves of nine bends, turned to lie across the block beside the pair and
stacked R0 R1 R1 R0 inside a substrate ring. The cascodes XMPC0 and XMPC1 have their bulk on their source, so
each stands in its own well, and the two stand side by side, which keeps the switched node psw short (21.6 fF
of wiring in ``signoff extract``, 4.0 fF of it to iref_p).

The steering logic sits beside the N mirror, under the P cascodes. Its substrate and well ties meet the Metal4
supply risers at their lower ends, where vdd and vss are labelled, so its switching current does not flow in
the risers that feed the mirrors. It has no supply pins of its own, because a second ground would be joined to
vss through the substrate anyway.

Matching in the bias block
--------------------------

The bias block is drawn like the OTA, as levels stacked over each other and centred on a spine of Metal3
columns. The three long stacks that feed the DAC's references, XMN0 (the reference diode, A), XMN1 (the P unit's
reference, B) and XMN2 (the local PMOS mirror, C), are 24 segments of 38/10 in four fingers. Each row holds two
segments of every stack in the order ABCCBA, so the three stacks share their centroid in every row, and the
order turns by one place from row to row (ABCCBA, BCAACB, CABBAC, ABCCBA from the source end), so each stack
takes the outer, middle and inner places. The four rows form two double rows that share their source and drain
channels, and a single 9.5/10 finger tied to vss stands at each row end. The half stacks XMN3 to XMN5 stand
segment by segment in one row, ABCCBAABCCBA, with the same dummies.

The PMOS pair XMP0 and XMP1 is drawn as 20 units of 18/10 in two fingers, ABBAABBAAB under BAABBAABBA, with a
9/10 dummy tied to vdd at each row end. The NMOS cascodes (each 16/10 pair as one chain that runs twice, so both
halves share their middle strip) stand over the long stacks, and the PMOS cascodes XMPC0 and XMPC1 stand in the
same row right under the pair, each in its own well with its bulk on its source. The four vocm diodes follow them
in wells of their own, side by side in the order of the divider.

Every rppd lies in one row in the same orientation, with both heads down. XRN0 to XRN2 are each drawn as two
halves of ten segments in series and stand ABCCBA in the middle of the row, XRP0 and XRP1 as two halves of
twenty segments at the row's two ends (ABBA), and XRN3 to XRN5 whole between them. A half of ten segments is
0.05 % lower than the whole resistor of twenty in the kit's model (494.43 against 494.66 kOhm at res_typ), and the
same holds for XRP0 and XRP1 (989.31 against 989.54 kOhm), so the extracted resistors keep the netlist's square
counts and every matched set stays equal.

In the extracted cell nb_x carries 1618 fF of wiring, 1476 fF of it to vss, against about 60 pF of gate
capacitance on the stacks. iref has 174 fF, pb_x 591 fF (482 fF to vdd), pb_d 62.7 fF, iref_p 22.1 fF, iref_n
32.3 fF and vocm 17.9 fF.

Matching in the input common-mode loop
--------------------------------------

The loop's core is drawn as seven levels centred on a spine of Metal3 columns, from the bottom: the output
sinks, the sink bias and output cascodes, the second stage, the zero resistor and cascode bias diodes, the input
pairs, the PMOS bias, and the output sources. Each output device is a chain of abutted segments split into two
halves, the sinks XMNO_P and XMNO_N (a, b) into halves of 7 x 7.2/10 and the sources XMPO_P and XMPO_N into
halves of 4 x 16/8. Each pair of output devices stands in a cross quad, a b over b a, with a dummy finger at both
ends of both rows and a row of narrow dummies along its top and bottom edges, so the two devices on inp and inn
share their centroid in both directions. Well ties stand between the source units to keep every point of that
array within latch-up distance of a tie.

The DDA's four input devices are drawn as 4/2 halves in one row, A1 A2 | B1 B2 B2 B1 | A2 A1, where the outer
wells carry tail_a and the middle one tail_b, so all four devices share one centroid, with a dummy at each end.
The two 8 pF Miller plates (XCC1, XCC2, 72.5 x 72.5 um) lie over the second stage and the PMOS bias, one on each
side of the spine, with mid on the top plates. amp and gate are separate pins, joined in ``ip/cmloop.spice``.

In the extracted cell amp carries 170.8 fF of wiring and gate 250.0 fF (224 fF of it to vdd, on the output
sources' gates), n1 79.5 fF, mid 47.7 fF, inp 53.0 fF, inn 46.1 fF and vcm 13.1 fF. inp and inn couple 0.21 fF.

Matching in the comparator
--------------------------

The comparator is drawn mirror-symmetric about one vertical axis. The left half carries inp, an, d2 and xp, and
the right half inn, ap, d1 and xm, so the preamplifier's outputs reach the latch's input pair without crossing.
Each pair of mirrored nets shares one track, the left net's part left of the axis and the right net's part
right of it, and Metal3 columns at mirrored places join a net's tracks in the different levels. Every rail track
runs the full width of its ring and is tied to the ring at both ends, so it crosses the columns of both halves
alike.

.. list-table::
   :header-rows: 1

   * - level, from the bottom
     - order
     - dummies
   * - preamplifier pair (gates down to inp and inn)
     - XMNT, D, XMIP, XMIN, D, XMNB1
     - one 16/2 finger tied to vss beside each side of the pair
   * - preamplifier loads
     - XMPB0, D, XMLSN, XMLDN, XMLDP, XMLSP, D, XMPB1
     - one 1/4 finger tied to vdd at each end of the loads
   * - latch input pair (gates down to an and ap)
     - D, XM2, XM1, D
     - one 4/1 finger tied to vss at each end
   * - cross-coupled NMOS and tail (gates up to the clock)
     - XMBN3, D, XM4, XMT2, XMT1, XMT2, XM3, D, XMBN1
     - one 1/0.3 finger tied to vss beside each side
   * - cross-coupled PMOS and precharge (gates down to the clock)
     - XMBP3, D, XMR4, XMR6, XMR2, XM6, XM5, XMR1, XMR5, XMR3, D, XMBP1
     - one 0.5/0.13 finger tied to vdd beside each side

The latch's input pair drops onto the shared drain channel on Metal3 and the upper row on Metal1, so the two
rows' lines cannot meet there. The clocked tail XMT1 is drawn as two 1/0.13 fingers on a common st strip on the
axis, and its reset switch XMT2 as two 1/0.13 halves beside them, so st and the clock reach both halves alike.
The first inverters of the output buffers (XMBN1, XMBP1, XMBN3, XMBP3) stand at the ends of the latch rows, so
xm and xp carry the same gates and the same wiring, and only xmb and xpb go up to the set-reset latch. The
schematic's sizes are kept, and LVS merges the split devices.

The clock and the reset stay on the far side of the latch from the inputs. Their tracks run only in the two gate
channels between the latch's NMOS and PMOS rows, where clk lies between two rail tracks, and the clock's one
column stands on the axis between those two channels. The reset's columns stand on each side of it. Each latch
node's gate track there also lies between two rail tracks, and the NMOS channel takes xm nearest its row where
the PMOS channel takes xp, so neither node sees more of the other's wiring.

In the extracted cell (``signoff extract``) the wiring of the nodes that matter is as follows:

.. list-table::
   :header-rows: 1

   * - nets
     - wiring (fF)
   * - inp, inn
     - 4.63, 4.63
   * - an, ap
     - 6.63, 6.60
   * - xm, xp
     - 12.03, 12.02
   * - d1, d2
     - 5.63, 5.63
   * - st, st2, tail
     - 2.17, 2.61, 5.59
   * - clk
     - 9.35

Every inner node of the cell carries at least 1.45 fF (rn2). The clock couples 0.22 fF to xm and 0.16 fF to xp,
and 0.09 fF to each of d1 and d2. With no mismatch the comparator testbench reads an offset of 0.25 mV at the
typical corner on the extracted cell, one step of its input ramp, and 0 mV on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports and the layer of their labels
   * - integrator_cint
     - inp and inn on Metal4, outp and outn on TopMetal2
   * - integrator_reset
     - vdd, vss on Metal1; inp, inn, outp, outn, vcms, rst on Metal2
   * - integrator_ota
     - vdd, vss, inp, inn, outp, outn, vocm, vcms, ib, cmfb_out, load_gate, boostn_out, boostn_gate, boostp_out,
       boostp_gate on Metal3
   * - idac
     - vdd, vss on Metal4; outp, outn, shunt, pos, neg, iref_p, iref_n on Metal2
   * - cmloop_core
     - vdd, vss, inp, inn, vcm, ib, amp, gate on Metal3
   * - bias
     - vdd, vss, iref, ib_int, ib_cm, ib_cmp, iref_p, iref_n, vocm on Metal3
   * - comparator
     - vdd, vss, clk on Metal3; inp, inn, ib, rst, q on Metal2

DAC results
-----------

The idac_unit testbench holds the DAC's outputs at 0.35 V and prints the charge error of the +7 and -5 cycles in
% of the 10 pC full scale. At the typical corner the drawn DAC gives:

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - N unit (nA)
     - 99.657
     - 99.657
   * - P unit (nA)
     - 99.787
     - 99.793
   * - gain error (%)
     - -0.278
     - -0.275
   * - extra charge per pulse, + and - (fC)
     - 0.130, 0.164
     - 0.218, 0.370
   * - charge error, +7 and -5 (% FS)
     - 0.242, 0.172
     - 0.238, 0.168

The extracted DAC gives a worst charge error of 0.107 % FS at the slow corner and 0.021 % FS at the fast corner.
