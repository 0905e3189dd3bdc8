ignis-slice cell library
========================

The library is drawn on one template, ``ignis_unit``, for the SKY130 process. Every cell is a whole
number of 0.48 um sites wide and 3.33 um high. Gated cells run between VPWR and a virtual ground, VGND,
and vigilant cells between VPWR and the true ground, GND. Every cell carries the VPWR rail, the GND rail
and the VGND track as pins, so a row abuts with VGND continuous.

Template
--------

The values below are read from ``template/ignis_unit.toml``. ``ignis.template`` checks that they agree
with one another, and ``ignis.layout.fit`` checks them against the drawing rules and the devices that the
generators can draw. A cell is drawn only from a template that passes both.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - site
     - ``ignis_unit``, 0.48 x 3.33 um, SYMMETRY Y, rows alternate N and FS, so cells have SYMMETRY X Y
   * - GND rail
     - met1 from y = -0.24 to 0.24 um, li1 beneath, one mcon per site
   * - VPWR rail
     - met1 from y = 3.09 to 3.57 um, li1 beneath, one mcon per site
   * - VGND track
     - met1 from y = 0.38 to 0.65 um across the full width
   * - nwell
     - from y = 1.70 um to 0.19 um past the top edge and both sides
   * - implants
     - nsdm below y = 1.86 um and psdm above it, 0.19 um past the rails
   * - met1 tracks
     - nine, at y = 0.185 + 0.37 j
   * - pin grid
     - li1 at the site centres (x = 0.24 + 0.48 i) on met1 tracks 2 to 7
   * - poly contacts
     - on pin row 4 (y = 1.665 um)
   * - CCS gate length
     - 0.17 um

The VGND track sits 0.04 um lower than a track centred on met1 track 1. A router's mcon pad or via pad on
a pin of row 2 then keeps the 0.14 um met1 spacing to the track. The nsdm/psdm edge sits 0.16 um above the
nwell edge because a poly licon on row 4 (y = 1.665 um) must keep 0.11 um from psdm. tap_1 stops each of
its swapped implants 0.38 um short of that edge, so no implant meets its own kind at a corner where a tap
abuts a row cell.

Devices are chosen by role.

.. list-table::
   :header-rows: 1

   * - Role
     - nfet
     - pfet
   * - gated logic
     - sky130_fd_pr__nfet_01v8_lvt
     - sky130_fd_pr__pfet_01v8
   * - vigilant logic, ties, taps
     - sky130_fd_pr__nfet_01v8
     - sky130_fd_pr__pfet_01v8_hvt
   * - row footer switch
     - sky130_fd_pr__nfet_01v8, L = 0.17 um
     -

The template names a device for each role, and a generator draws the threshold implant of that device
(lvtn for nfet_01v8_lvt, hvtp for pfet_01v8_hvt). A test holds every transistor of a cell's schematic to
the device of the cell's role, so a schematic and its layout cannot drift apart on the threshold.

The template is refused when it breaks one of the following.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - grid
     - positive, equal to the drawing rules' 0.005 um, every length on it
   * - site width
     - equal to the li1 column pitch, at least one rail mcon and its spacing (0.36 um)
   * - li1 columns
     - first column at the site centre
   * - met1 tracks
     - the track count times the pitch is the cell height, the first track at half the pitch
   * - rails
     - li1 at least 0.17 um wide, so that it holds the rail mcons
   * - VGND track
     - at least the met1 width, 0.14 um from the GND rail
   * - pin rows
     - inside the tracks, with a router's mcon or via pad 0.14 um from each rail and the VGND track
   * - implant edge
     - psdm 0.11 um from the poly licons of the contact row, and 0.38 um wide above the edge
   * - CCS gate length
     - at least the poly width (0.15 um)
   * - devices
     - each a kit device that the generators draw, of the kind its key names

Drawing rules are frozen from c4m-pdk-sky130 into ``ignis/layout/rules.toml`` by
``python -m ignis.layout.rules_gen``, with a few rules that PDKMaster does not model (npc enclosure of a
poly licon, Vt implant enclosure of a gate, the 0.06 um end enclosure of a diffusion licon) taken from
the kit's rules. ``ignis.layout.rules`` reads that file on first use and names the file and the key of a
missing, unknown or malformed rule.

Cells
-----

``make cells`` draws every cell into ``build/gds/`` with the project's gdstk generators and writes its LEF
abstract to ``cells/<cell>/``. A buffer from c4m-flexcell at this height fails the kit's deck, as the
c4m-flexcell trial records.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Role
     - Devices
   * - tap_1
     - 1
     - substrate tap to GND and nwell tap to VPWR
     - none
   * - ccs_4
     - 6
     - row footer switch between VGND and GND, on while SC is high
     - five nfet_01v8 fingers, W = 1.08 um, L = 0.17 um
   * - bufv_2
     - 5
     - vigilant buffer, X = A, on VPWR and GND with VGND passing through
     - nfet_01v8 0.74 um and pfet_01v8_hvt 1.05 um in the first stage, twice that in the second
   * - cpff_1
     - 18
     - retention flip-flop, Q takes D at the CK rise while SCB = 0 and holds while SCB = 1
     - gated nfet_01v8_lvt and pfet_01v8 on VGND, vigilant nfet_01v8 and pfet_01v8_hvt on GND
   * - fill_1
     - 1
     - filler with the rails, the VGND track, the nwell and both implants
     - none

Adding a cell
~~~~~~~~~~~~~

The cell list is ``LIBRARY`` in ``ignis/cells/__init__.py``. An entry gives the name, the width in
sites, the role (gated, vigilant, retention, switch, tap or fill), the ports in the schematic's order, the
direction of each signal port, the LEF class, the Liberty function of each output, the clock pin of a
clocked cell and, for a switch, the condition under which it is off. A test holds every transistor of a
schematic to the template's device for the role. In a retention cell a device takes the role of the rail on
its source or drain (gated on VGND, vigilant on GND), a device on neither rail may be either, and a device
joining VGND to GND is refused. The Makefile draws every entry, and a test fails when the cell list
of the sign-off configuration differs from it. ``ROWS`` in the same file lists the rows that the sign-off
takes as blocks of their own, each with its cells from left to right and its ports. The Makefile draws
them too, with no LEF. A new cell needs:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``ignis/cells/<cell>.py``
     - ``draw(template)``, which returns the drawn ``Canvas``
   * - ``cells/<cell>/<cell>.spice``
     - the schematic, written by hand, with the role's devices
   * - ``cells/<cell>/<cell>.v``
     - the Verilog model, written by hand; ``make lib`` writes its ``specify`` block
   * - ``cells/<cell>/<cell>.lef``
     - written by ``make cells``
   * - ``signoff/ignis.toml``
     - the name in ``[library] cells``, and a ``[[cell]]`` entry where the cell needs one

Every signal pin must hold a whole mcon on at least one point of the pin grid, where the pin is also
labelled, so that a router reaches it without relying on its own via pad. bufv_2 places its output
column on li1 column 3 (x = 1.68 um) for that reason. Outputs are written to a temporary file in the
same folder and renamed, so two builds in one clone never see each other's half-written files.
A generator stops with exit code 2 on a device too narrow to take a diffusion contact (0.29 um, a 0.17 um
licon and its end enclosure at both ends), and names its own file, the device and that width.
A threshold implant (lvtn or hvtp) that comes near the top or bottom edge of a cell runs the full width
of the cell along that edge, or stays 0.38 um clear of it, so that it merges with the implant of the
flipped row or keeps its spacing. A cell may move its nsdm/psdm edge inside the cell, as cpff_1 does over
its latch, but it meets the template's edge at both sides.

The sign-off's DRC runs the kit's sky130A_mr deck, which holds neither poly.7 (diffusion 0.25 um past a
gate) nor lvtn.4b (lvtn 0.18 um around a gate). ``tests/test_kit_rules.py`` runs these two rules of the
kit's full deck, sky130A.lydrc, on every cell and row alone, with the deck's front-end section switched on
in a copy outside the repository, and on two planted gates each 0.005 um short of one limit. It does not
run on the routed block or on abutted pairs. In cpff_1 a gate that shares a contact with a narrower gate
therefore stands at least 0.475 um from it, centre to centre, so that its full width has the 0.25 um.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Layer
     - Function
   * - all
     - VPWR
     - inout
     - met1
     - supply rail, nwell bias
   * - all
     - GND
     - inout
     - met1
     - true ground, substrate bias
   * - all
     - VGND
     - inout
     - met1
     - virtual ground track of the row
   * - ccs_4
     - SC
     - input
     - li1
     - switch gate; VGND is tied to GND while SC is high
   * - bufv_2
     - A
     - input
     - li1
     - buffer input
   * - bufv_2
     - X
     - output
     - li1
     - buffer output
   * - cpff_1
     - D
     - input
     - li1
     - data, sampled at the CK rise
   * - cpff_1
     - CK
     - input
     - li1
     - clock
   * - cpff_1
     - SCB
     - input
     - li1
     - sleep control bar; while it is high the latch holds and Q keeps its value
   * - cpff_1
     - Q
     - output
     - li1
     - output, driven from the latch on VPWR and GND, valid in sleep

ccs_4 holds five nfet_01v8 fingers of W = 1.08 um at the template's L of 0.17 um, as many as fit in its
six sites. Its diffusion runs from y = 0.28 to 1.36 um, the most that the drain strips' spacing to the
GND rail's li1 and the ndiff spacing to the nwell allow, with three licons in each column. Source and
drain columns alternate from a source at the left edge, three of each. The source li1 strips are 0.39 um
wide, as wide as the drain strips beside them allow, and run straight into the li1 under the GND rail,
over three of the rail's mcons. Each drain column has a met1 strap joined to the VGND track, with three
mcons down to the drain strip. The straps end at y = 1.35 um, low enough that a router's via pad on the
SC pin keeps the met1 spacing to them.

At the bounce budget of 5 % of vdd across the switch, a ccs_4 carries 0.38 mA at tt_025C_1v80 (90 mV over
233.8 ohm) and 0.24 mA at ss_100C_1v60 (80 mV over 339.2 ohm), the worse corner. The resistances are
those of the Results below. At tt that is about 0.04 mA in each of the nine drain mcons. A row's switch
width is set by the number of ccs_4 instances placed in it and never by resizing the cell.

Results
-------

The figures below come from ``signoff sim signoff/ignis.toml ccs_4`` on the netlist that Magic extracts
from the drawn layout with wire resistance (``parasitics = "rc"``). The limits are those of the rows
``ccs_4_ron`` and ``ccs_4_ioff`` of the sign-off configuration. The bench needs ngspice's HSPICE
compatibility mode (``ngbehavior=hsa``), which signoff sets, and without which the ss off-current reads
lower.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Limit
   * - on-resistance, SC = vdd, 50 mV across
     - 233.8 ohm
     - 339.2 ohm
     - at most 600 ohm
   * - off-current, SC = 0, vdd across
     - 0.199 pA
     - 7.64 pA
     - at most 40 pA

The bench holds VGND at vdd, where a 0.04 ohm wire of the extracted netlist limits the solution to about
10 fA, so the tt off-current is good to about 0.02 pA. The CCS gate length study runs the off cell below
0 V and gives 0.181 pA for it.

The choice of L rests on the CCS gate length study, made by ``python -m ignis.ccs_study``, which draws and
extracts ccs_4 at 0.15, 0.17, 0.18, 0.20, 0.25, 0.35 and 0.50 um and compares Ron x Ioff at the worse
corner. The kit's nfet_01v8 model is binned in L, and for the 1.08 um fingers of ccs_4 its bins run from
0.15 to 0.18, 0.18 to 0.25, 0.25 to 0.5 and 0.5 to 1.0 um, so 0.18, 0.25 and 0.50 um lie on bin edges.
ngspice models a length on an edge with the upper bin in its HSPICE compatibility mode and with the lower
bin in its default mode. The library's figures come from hsa mode, in which the sign-off and the
characteriser run ngspice. 0.17 um has the lowest Ron x Ioff at ss_100C_1v60 (2.59e-9 ohm A, against
3.04e-9 at 0.18 um) and lies inside the bin from 0.15 to 0.18 um (nshort_model.32), so its figures do not
depend on the mode. At 0.18 um the two modes gave the cell 8.64 and 6.10 pA at ss. The study's report
(``reports/ccs_study.md``) gives both bins at every edge. Drawn areas are 1.60 um2
(tap_1), 9.59 um2 (ccs_4) and 7.99 um2 (bufv_2), as ``signoff run signoff/ignis.toml --only lvs`` reports
them.

Decoupling in ccs_4
~~~~~~~~~~~~~~~~~~~

The upper half of ccs_4 is empty and could hold a capacitor from VPWR to VGND, a pfet_01v8 of 2.2 by
1.05 um with its gate on VGND and about 17 fF with VGND near GND (the testbench's figure; the gate oxide
of 2.31 um2 at about 8.4 fF/um2 gives 19 fF). It is not drawn. The testbench
``benches/ccs_4_decap.sp`` runs ccs_4 with and without it. One pair of copies takes a current pulse of
0.25 mA peak and 100 ps base into VGND while SC is high. The other starts with VGND at vdd and measures the
wake-up, from SC crossing vdd/2 as it rises in 100 ps to VGND falling below 5 % of vdd. No other
capacitance is on VGND, which favours the capacitor.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Peak bounce without / with (% of vdd)
     - Wake-up without / with (ps)
   * - schematic
     - tt_025C_1v80
     - 2.34 / 2.21
     - 15.0 / 37.8
   * - schematic
     - ss_100C_1v60
     - 4.29 / 3.90
     - 25.1 / 51.4
   * - extracted, rc
     - tt_025C_1v80
     - 3.16 / 2.93
     - 25.1 / 46.9
   * - extracted, rc
     - ss_100C_1v60
     - 5.15 / 4.62
     - 36.9 / 60.2

The capacitor lowers the peak bounce by at most 10 % and lengthens the wake-up by at least 63 %. Its
time constant through the switch (Ron x 17 fF, about 6 ps at ss) is short against the pulse, so it holds
back little of the bounce, while every wake-up must discharge it. The upper half of ccs_4 therefore stays
empty. The figures come from ``make ccs-decap``, which runs ``signoff sim`` of the testbench with and
without ``--schematic`` from a configuration that includes ``signoff/ignis.toml`` and adds the testbench.
The sign-off configuration does not list it.

Retention flip-flop cpff_1
--------------------------

cpff_1 is the complementary pass-transistor flip-flop of the methodology paper's figure 4, a positive-edge
flip-flop whose state sits in a latch on the true rails, so a register keeps its value through sleep with
no save or restore. The data and clock inverters are gated logic on VGND. The NOR that makes ck_b, the
latch and the Q driver are on VPWR and GND, so Q stays valid in sleep.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (W / L in um)
     - Rails
   * - A: nd = !D
     - nfet_01v8_lvt 0.42 / 0.15, pfet_01v8 0.55 / 0.15
     - VPWR, VGND
   * - B: data = !nd
     - nfet_01v8_lvt 0.84 / 0.15, pfet_01v8 0.75 / 0.15
     - VPWR, VGND
   * - C: data_b = !data
     - nfet_01v8_lvt 0.84 / 0.15, pfet_01v8 0.64 / 0.15
     - VPWR, VGND
   * - clock delay I1 (ck1), I2 (ckd)
     - nfet_01v8_lvt 0.42 / 0.15, pfet_01v8 0.42 / 0.15; I2 at L = 0.20
     - VPWR, VGND
   * - ck_b = NOR(ckd, SCB), SCB on the top pfet
     - nfet_01v8 0.42 / 0.15, pfet_01v8_hvt 0.84 / 0.15
     - VPWR, GND
   * - N1, N2 (gate CK), data to x and data_b to xb
     - nfet_01v8_lvt 0.64 / 0.15
     - none
   * - N3, N4 (gate ck_b), x to m and xb to mb
     - nfet_01v8 0.80 / 0.15
     - none
   * - latch C1 (m), C2 (mb)
     - nfet_01v8 0.42 / 0.15; pfet_01v8_hvt 0.42 / 0.15 on m, 0.50 / 0.15 on mb
     - VPWR, GND
   * - Q = !mb
     - nfet_01v8 0.74 / 0.15, pfet_01v8_hvt 0.99 / 0.15
     - VPWR, GND

While CK is low, N1 and N2 are off and the latch holds. At the CK rise N1 and N2 turn on while ck_b is still
high, and data and data_b write the latch through the two pass stacks. ck_b falls one delay of I1, I2 and
the NOR later and closes the stacks. While SCB is high ck_b is held low, so the latch holds whatever CK,
D and VGND do.

The sampling pulse is the narrowest that the chain of I1, I2 and the NOR gives with minimum devices, I2
drawn 0.05 um longer for write margin, and it follows the CK slew, because N1 and N2 take their gate from
CK itself. CK's max_transition is therefore 0.15 ns (section Clocked cells). The 0-write pulls m low
through data, whose driver B sits on VGND, and then raises mb through the hvt pfet of the latch, so it is
the slower write with VGND lifted; the 1-write pulls mb low through C and sets Q at once. data_b comes one
inverter after data (D, A, B, C), which delays the disturbing edge of a rising D by two stages, so D's hold
stays well below the cell's own CK to Q and two cpff_1 shift with no hold buffer. The data drivers B and C
and the stacks N3 and N4 are wide because they carry the write current; N1 and N2 stay at 0.64 um because
they load CK.

The cell is 18 sites wide (8.64 by 3.33 um, 28.77 um2), one site more than sky130_fd_sc_hs__dfxtp_1
(27.17 um2). The nfet row holds three islands: A, B, N1-N3, the latch nfets, N4-N2 and C in one; I1 and I2
in the second; the NOR and the Q driver in the third. The lvt nfets start 0.38 um above the cell edge and
the standard nfets 0.56 um, so that a full-width lvtn strip 0.38 um high runs along the bottom edge and
keeps its spacing to every standard gate; hvtp does the same along the top edge. Each pass stack keeps the
wider standard device's full width out of the lvtn over the lvt gate. Four met1 straps cross the latch: CK
(y = 1.35 um) from N1 to N2 and I1, data from B to C's gate (1.77 um), ck_b from N3 and N4 to the NOR
(2.2 um), and mb to the Q driver (2.64 um). N1 and N2 are contacted above their diffusion, where the
pass stacks have no pfets, and I1 on its own gate, with ck1 stepping around the pad. The CK strap is part of
the CK pin, so a router meets it on met1; the other straps are obstructions in the LEF. The pins hold
router access points at D (0.72, 1.295), CK (1.68, 1.295), SCB (7.44, 1.665) and Q (8.40, 1.295). The
sign-off extracts cpff_1 with capacitance only, because the cell alone has no tap; a tapped row gives the
wire resistance of CK (section CK resistance).

Sequence rules
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Rule
     - Minimum
     - Found by the search (both corners)
   * - T1, SCB high before SC falls (cool-down)
     - 0.5 ns
     - no loss down to 0 ns
   * - T2, SC high before SCB falls (warm-up)
     - 1 ns
     - no loss down to 0 ns

Setup and hold against the CK rise stand beside those rules in the Liberty and as ``$setuphold`` in the
Verilog model. The table gives the reference point of the constraint tables (clock and pin slew 0.15 ns,
Q 10 fF), each the worst state, from ``make lib`` of this release (``reports/char.md``). A negative setup
lets the pin move after the CK rise, a negative hold before it.

.. list-table::
   :header-rows: 1

   * - Pin and edge
     - Setup, tt (ns)
     - Hold, tt (ns)
     - Setup, ss (ns)
     - Hold, ss (ns)
   * - D rise
     - 0.100
     - 0.066
     - 0.143
     - 0.104
   * - D fall
     - 0.106
     - 0.025
     - 0.125
     - 0.066
   * - SCB rise (the cell then keeps Q)
     - -0.029
     - 0.080
     - -0.043
     - 0.117
   * - SCB fall (the cell then takes D)
     - 0.199
     - -0.131
     - 0.277
     - -0.164

D's setup pays for the three-stage data path, and its hold is short because the disturbing edge of D
reaches the pass stacks two or three stages late. The characteriser's report compares every D hold of the
tables, at each clock slew up to CK's max_transition and each pin slew up to 0.15 ns, with CK to Q of the
same Q edge at the lightest load and the same clock slew: the least margin is 58.6 ps at tt (D rise, clock
and pin slew 0.01 ns) and 84.8 ps at ss, so a cpff_1 drives another directly with no hold buffer, and a
test holds every margin of the committed Liberty positive. In the routed block reg_0 to reg_1 keeps 0.123 ns
of hold slack at tt and 0.195 ns at ss with an ideal clock (OpenSTA on the final database of this release).
SCB rising within 0.029 to 0.080 ns after the CK rise at tt cuts the pulse short enough to write only part
of the way, and SCB falling later than 0.131 ns before the CK rise opens no pulse that writes, so the R2-2
window of each SCB edge is 0.051 and 0.068 ns wide at tt. ``tests/test_cpff_1_constraints.py`` runs the D
setup and both SCB holds again in ``benches/cpff_1_constraint.sp``, just past the figure and 30 % short of
it. In that bench, whose VGND runs through a ccs_4, the cell takes D 4.0 ps past the D setup and 4.8 ps
past the SCB rise hold, within the 5 ps that the test allows.

Sampling pulse and shift
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/cpff_1_write.sp`` writes 0 over a stored 1 and 1 over a stored 0 with VGND held at 5 % of vdd
and a 0.15 ns CK edge, the largest that CK's max_transition allows. It measures the natural pulse, then
cuts the pulse short by raising SCB at a time after the CK rise that a bisection finds, and reports as the
write margin of each value the natural pulse less the shortest pulse that still writes, both from the CK
rise to the fall of ck_b at half vdd. The row cpff_1_write_margin holds the lesser margin at or above 0 over
30 mismatch samples at tt, and ``make write-margin`` runs the same 30 samples at ss into
``reports/cpff_1_write.md``. Every sample writes both values.

.. list-table::
   :header-rows: 1

   * - Figure, 30 mismatch samples
     - tt_025C_1v80
     - ss_100C_1v60
   * - natural pulse (ps)
     - 187 to 209
     - 284 to 329
   * - least write margin of 0 (ps)
     - 64.4
     - 103.5
   * - least write margin of 1 (ps)
     - 35.9
     - 52.4

The write of 1 sets the pulse. The chain is of minimum devices with I2 drawn at L = 0.2 um, which widens
the pulse by about 30 ps at tt over a chain all at 0.15 um. ``min_pulse_width_high`` of CK, the shortest CK
high time with which the cell still takes D at a 0.15 ns edge, is 0.175 ns at tt and 0.252 ns at ss in the
Liberty, and ``$width`` carries it into the Verilog model.

``benches/cpff_1_shift.sp`` runs two extracted cpff_1 in a direct shift, Q of the first on D of the second,
each with VGND on its own ccs_4 and a common CK with a 0.05 ns and a 0.15 ns edge. Both data edges pass
through the pair, and the row cpff_1_shift bounds the reads more than 10 % of vdd off their rail at 0 at
both corners with no skew. The bench then delays the second cell's CK and bisects the skew at which the
shift first fails. The least skew is 107.8 ps at tt and 178.1 ps at ss, above the least hold margin of the
Liberty (58.6 and 84.8 ps), which takes CK to Q at the lightest load and the sharpest clock, where the bench
has a Q driving the next D.

.. list-table::
   :header-rows: 1

   * - Skew at which the shift fails (ps)
     - tt_025C_1v80
     - ss_100C_1v60
   * - rising data, CK edge 0.05 / 0.15 ns
     - 118.4 / 130.7
     - 209.8 / 211.5
   * - falling data, CK edge 0.05 / 0.15 ns
     - 107.8 / 109.6
     - 179.9 / 178.1

The figures of both tables come from ``signoff sim signoff/ignis.toml cpff_1_shift cpff_1_write`` and
``make write-margin`` on the extracted cell of this release.

The retention testbench ``benches/cpff_1_retention.sp`` searches for the shortest T1 and T2 that keep the
data, each by testing zero and then halving the interval between a loss and a hold six times from the stated
minimum. At both corners the extracted cell kept its data down to zero for both. With CK stopped high, ckd
follows the risen VGND, which holds the NOR output low while SC rises, and the cell still held with SCB
falling 2 ns before SC rose (``--at t2=-1n,-2n``). The minima therefore carry margin over what the cell
itself needs: ck_b settles 0.09 ns (tt) and 0.13 ns (ss) after SCB rises, and one cell's VGND falls below
10 % of vdd 0.04 and 0.05 ns after SC rises. T2 matters as soon as CK runs during warm-up, because a CK
rise after SCB falls writes D, which is valid only once VGND has settled. The macro's retention bench
restates both rules with the VGND of a whole row.

Retention testbench
~~~~~~~~~~~~~~~~~~~

The testbench runs four copies of the extracted cpff_1 in one transient, each with VGND on its own ccs_4 and
a gated load of three inverters clocked by CK. Two store 0 and 1 at a CK rise, cool down, sleep with D at
the complement while CK pulses four times at a 2 ns period and then stops high, and warm up with CK still
high. The other two start asleep from the sleep operating point of the same session (VGND settled, latch
set by ``.nodeset``) with CK high and D at the complement, and warm up at 1 ns. Q is read at the end of
sleep and 3 ns after SCB falls. A read more than 10 % of vdd from its rail is an error. The row
cpff_1_retention bounds the errors at 0 at both corners with T1 and T2 at the stated minima, and
cpff_1_retention_mismatch runs the same reads (without the search) on 30 mismatch samples at
tt_025C_1v80. The figures need ngspice's hsa mode, which signoff sets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - errors at T1 = 0.5 ns, T2 = 1 ns
     - 0
     - 0
   * - errors over 30 mismatch samples
     - 0
     - not run
   * - VGND at the end of the short sleep (% of vdd)
     - 65.7
     - 62.7
   * - VGND of the settled sleep (% of vdd)
     - 95.1
     - 90.5

``tests/test_cpff_1.py`` runs the testbench on a copy of the schematic with the latch's nfets on VGND.
There the stored 1 reads 0 at the end of the short sleep and comes back after wake-up, as finding DR-1
describes, the settled copy loses it for good, and the run counts 3 errors. The same tests run the
testbench on a behavioural stand-in of the cell whose Q stops short of its rail, whose VGND leaks, or
which loses its data below a known T1 or T2, to hold the read limit, the sleep depth and the search.

The operating point starts ngspice with ``itl1=1000``. With the default of 100 iterations, 13 of the 30
mismatch samples left Newton for gmin stepping, which drops the nodesets, and the settled copies started
from the latch's metastable point and woke in the wrong state.

Leakage and clock to Q
~~~~~~~~~~~~~~~~~~~~~~

``benches/cpff_1_leakage.sp`` solves the operating point of four copies, each on its own VPWR source and
ccs_4: asleep (SC = 0, SCB = 1, CK high, D at the complement, VGND settled) and active (SC = 1, SCB = 0,
CK low, D at the stored value), for Q = 0 and Q = 1. A copy whose latch settles in the other state voids
the run. It prints ``sleep_pa``, the larger of the two stored values, which the rows cpff_1_sleep_leakage
(at most 6 pA at tt) and cpff_1_sleep_leakage_ss (at most 40 pA at ss, where the junctions of the drawn cell
carry most of the current) bound. ``benches/cpff_1_clk_q.sp`` measures CK to Q at a 0.13172 ns CK slew
(20 to 80 %) and a 10.08 fF load, a grid point of the hs Liberty, with VGND on a ccs_4 that is on, and the
sampling pulse. The figures come from ``signoff sim signoff/ignis.toml cpff_1_leakage cpff_1_clk_q`` on the
extracted cell of this release.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - sleep, Q = 0 / Q = 1 (pA)
     - 5.61 / 3.74
     - 31.0 / 32.9
   * - of which through the switch (pA)
     - 0.19 / 0.18
     - 7.30 / 7.28
   * - active, Q = 0 / Q = 1 (pA)
     - 178.3 / 176.1
     - 1256 / 1529
   * - CK to Q rise / fall (ns)
     - 0.228 / 0.234
     - 0.348 / 0.371
   * - sampling pulse (ns)
     - 0.179
     - 0.278

The active current rose by about 60 % over the first drawing, from the wide lvt data drivers B and C. A
test sums the off-currents of the latch, the Q driver and the NOR's pfet stack in sleep, each simulated
alone at vdd with the schematic's W and L, and holds the sleep figure at tt within a factor of 1.5 of that
sum. At ss_100C_1v60 the sum of channel currents falls short, because the diffusion junctions of the drawn
cell carry most of the sleep current there.

Against sky130_fd_sc_hs__dfxtp_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares cpff_1 with the kit's flip-flop at tt_025C_1v80, CK slew 0.15 ns and Q at 10 fF. The
figures of cpff_1 come from its Liberty of this release and of the first drawing (commit 198ea36), and
those of dfxtp_1 from its tt_025C_1v80 Liberty in the sky130hs platform of OpenROAD-flow-scripts,
interpolated to the same point.

.. list-table::
   :header-rows: 1

   * - Figure
     - cpff_1
     - cpff_1, first drawing
     - dfxtp_1
   * - area (um2)
     - 28.77 (18 sites)
     - 28.77 (18 sites)
     - 27.17 (17 sites)
   * - CK to Q rise / fall (ns)
     - 0.226 / 0.239
     - 0.243 / 0.259
     - 0.240 / 0.250
   * - CK to Q rise / fall at 80 fF (ns)
     - 0.749 / 0.454
     - 0.762 / 0.513
     - 0.549 / 0.435
   * - D setup rise / fall (ns)
     - 0.100 / 0.106
     - 0.037 / 0.102
     - 0.087 / 0.140
   * - D hold rise / fall (ns)
     - 0.066 / 0.025
     - 0.180 / 0.180
     - -0.004 / -0.087
   * - CK capacitance (fF)
     - 4.43
     - 5.98
     - 3.00
   * - CK max_transition (ns)
     - 0.15
     - 1.0
     - 1.0
   * - CK min_pulse_width_high (ns)
     - 0.175
     - not stated
     - 0.146

CK to Q at the reference point is now below dfxtp_1's. At 80 fF the rise is slower, because the Q driver
is one pfet_01v8_hvt 0.99 um wide that must also stay off in sleep; a stronger drive is a later cell
(cpff_2). CK takes 4.43 fF, over the 4.0 fF that the revision aimed for: 2.24 fF of it are the gates of N1,
N2 and I1, and the rest is the wiring of CK across the latch to both pass stacks and I1, with its coupling
to the data strap and to ck1. ``signoff/pending`` lists the miss. The cell stays 18 sites wide, one more
than dfxtp_1.

The ff corner is not a corner of the library yet. In a schematic probe of the plan (finding DR-39) a pulse
that writes at ff and -40 C fell 3 ps short of the hold-safe condition, so the ff corner will need its own
answer when it is added.

CK resistance
~~~~~~~~~~~~~

The sign-off extracts wire resistance from cpff_1 in a tapped row, cpff_1_row, because the cell alone has
no tap and Magic then leaves pieces of its well off VPWR. ``ignis/cells/cpff_1_row.py`` places tap_1,
cpff_1, ccs_4 and tap_1 side by side as references to the drawn cells (26 sites, 12.48 by 3.33 um), so
the row follows every change of their layouts. Its schematic instantiates the same four cells. The
sign-off takes the row as a block (``row = false``) with ``parasitics = "rc"`` and joins its VPWR and GND
pieces as the level above does. The row has no LEF, because nothing places it. Its Verilog model is that of
cpff_1 with SC added, and the logic check drives SC low only while SCB is high (``legal = "SC | SCB"``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Connects
   * - D, CK, SCB, Q
     - input, input, input, output
     - cpff_1
   * - SC
     - input
     - ccs_4
   * - VPWR, GND
     - inout
     - every cell

VGND is no port. It runs along the track of the four cells and only the row's own ccs_4 switches it, so a
port would take the library's 0 V bias on VGND past the switch.

``python -m ignis.checks.resistance NETLIST --port PORT [--instance NAME] [--cell NAME]`` solves the
resistor network of an extracted netlist, capacitors left out, from the port to the gate of every
transistor on the port's net. A gate is on the net when its node is the port, one of the pieces that the
extraction names ``PORT__*``, or any node that the port's resistors reach. With ``--instance`` only the
transistors with a drain or source on a net of that instance count (a flat netlist names such a net
``NAME_net``, and case is ignored), and the others on the net are listed as left out. The check prints a
line for each gate, then ``gate_<transistor>_ohm`` for each and ``largest_ohm``. It stops with exit code 2
and no figure on a missing netlist, subcircuit or port, a port with no gate, a gate that no resistor
reaches, and any card it cannot read, such as a resistor without a positive value or an element other than a
resistor, a capacitor or a four-terminal transistor.

The bench cpff_1_ck runs it on the row's netlist with ``--port CK --instance Xflop``, and the row
cpff_1_ck_resistance holds ``largest_ohm`` to at most 1 kohm. Magic extracts the kit's nominal sheet and
contact resistances at every corner, so no corner bears on the figure (``no_corners``). The figures come
from ``signoff extract signoff/ignis.toml cpff_1_row`` and the check on the netlist it writes, for this
release's drawing.

.. list-table::
   :header-rows: 1

   * - Gate on CK
     - Resistance from the CK pin (ohm)
     - First drawing, CK on poly (ohm)
   * - N1
     - 451
     - 2674
   * - N2
     - 472
     - 1867
   * - I1 nfet / pfet
     - 397 / 542
     - 211 / 291

In the first drawing a poly line along the bottom of the cell carried CK from the pin on I1's gate to N2
and N1. CK now runs on a met1 strap from N1 over N2 to I1 and drops to each gate through li1 and a short
poly stub, so the farthest gate is I1's pfet, at the end of I1's own gate. A test compares ``largest_ohm``
with a hand estimate on the drawn row, the least-resistance path from the CK label to each gate in squares
of li1, poly and met1 plus its contacts, at the values of the extract section of the kit's Magic technology
file (poly 48.2, li1 12.8 and met1 0.125 ohm per square, 152 ohm a licon and 9.3 ohm an mcon). This drawing
gives 567 ohm to I1's pfet by hand against 542 ohm from the check, and the test allows a factor of 1.5.

Timing and power views
----------------------

``make lib`` extracts every cell with ``signoff extract signoff/ignis.toml <cell>`` and characterises the
netlist it writes to ``build/extracted/``, never the schematic. It writes ``lib/ignis__tt_025C_1v80.lib``
and ``lib/ignis__ss_100C_1v60.lib``, and the ``specify`` block of each Verilog model in ``cells/``.
``make test`` repeats the run into ``build/lib/``, and the sign-off compares the committed Liberty with it.
Cells go to workers whole, the largest first, with as many workers as ``nproc`` gives and no more than one
a cell. Each worker owns ``build/run/w<k>/`` and one ngspice session for each corner, and the sessions of
all workers share the cores, the longest first, so that the two corners of cpff_1 run side by side. A session loads
the models once, runs in one thread with ``ngbehavior=hsa`` and gmin of 1e-15 S, and runs every vector of
its cells with ``alterparam`` and ``reset``. It takes the cards of its corner's section from the kit's
``libs.tech/combined/sky130.lib.spice`` at run time, with the include paths made absolute, in place of a
``.lib`` line, because ngspice 45 reads every section of that file for a ``.lib`` line. That cuts the load
from 6.4 s to 0.35 s of one core, and the Liberty of bufv_2 came out identical to the last digit (a test
repeats that comparison on its schematic). Every plot is destroyed before a vector runs. A vector fails when one of its
figures is missing, when ngspice prints an error within it, or when the output has not settled within
10 % of its rail by the end of an edge, and the message names the cell, the corner and the vector. Where
ngspice stops while reading the deck, its own error line is printed first. No Liberty is written from a run
with a failed vector. Each transient is bounded by its stop time and a step of at most 1/50 of the input
ramp and 1/20 of a rough guess of the output edge, because a slow input can still give a fast output. Each
session prints one ``[char]`` line as it ends.

Every input is read and checked before the first simulation and the first write: the arguments (``--jobs``
of at least 1), each cell's entry in ``LIBRARY`` (functions, clock and ``next_state``, which must give its
vectors), the corners of the specification, the model sections, the netlists given by ``--netlists`` with
the latch nodes of a clocked cell, the LEF and the Verilog models. A corner's name must give a section of
the model library, the corner's own process, its temperature and its supply in the kit's form
(``tt_025C_1v80``, with ``n40C`` for -40 C). A latch node must stand in a node position of some card, so a
parameter such as ``m=1`` does not count as the node ``m``. A fault in an input stops the run with one line
and exit code 2, and a failed extraction, simulation or table with exit code 1. A table fails the run when
a transition is not positive, when a delay lies at or below minus half the input ramp (the output would
cross before its input starts to move, as a measurement on the wrong edge gives), or when ``cell_rise`` or
``cell_fall`` falls as the load grows at one slew. A delay between zero and that bound is kept, because a
slow input into a light load can give one, as the kit's own Liberty shows.

SIGTERM, SIGINT or SIGHUP ends every ngspice, ``signoff extract`` and Magic process of the run and exits at
once with 128 plus the signal's number, so a stopped run writes nothing after the signal. The first line of
each Liberty file names the netlists, the model library and its section
(``sky130A/libs.tech/combined/sky130.lib.spice`` relative to ``$PDK_ROOT`` for the kit's own library), the
ngspice mode and gmin.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - input slew (index_1)
     - 0.01, 0.04, 0.15, 0.5 and 1.5 ns, 20 to 80 %, a straight ramp
   * - output load (index_2)
     - 0.5, 2.5, 10, 30 and 80 fF times the drive strength in the cell's name
   * - delay threshold
     - 50 % of vdd at input and output
   * - slew thresholds
     - 20 and 80 % of vdd
   * - max_transition, max_capacitance
     - the largest index of each, max_capacitance taken from the cell's own tables
   * - table templates
     - one pair for each drive (``ignis_delay_x1`` and ``ignis_energy_x1``, and so on), each holding the
       indices that its tables use
   * - leakage_power_unit, capacitive_load_unit, time_unit
     - 1 pW, 1 pF, 1 ns

Each figure is defined as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - cell_rise, cell_fall, transitions
     - one transient at each grid point, the input rising and then falling, the other outputs at the
       smallest load. Where side inputs allow an arc in more than one state, each entry is that of the
       slowest state.
   * - rise_power, fall_power (pJ)
     - supply energy over the window of the edge, less the load's C x vdd^2 where the output rises and less
       the leakage over the window
   * - capacitance, rise_capacitance, fall_capacitance
     - charge drawn from the input source over each edge, divided by vdd, at slew 0.15 ns and the smallest
       load; capacitance is the larger of the two
   * - leakage_power
     - operating point of each input state, summed V x I of the supplies, in a ``leakage_power`` group with
       its ``when``. ccs_4's off state is taken with VGND at vdd, as in a row deep in sleep.
       ``cell_leakage_power`` is the mean over the states, as in the kit's Liberty, so for ccs_4 it is half
       the sleep figure of its ``when : "!SC"`` group.

Leakage runs with every level lowered by vdd and the GND net renamed, because ngspice joins a net named
GND to node 0 even inside a subcircuit. A 0.04 ohm wire at 1.8 V resolves its current only to about
10 fA in double precision, and at 0 V it does not. ccs_4's off-current at tt then reads 0.181 pA, as in
the CCS gate length study, where the ccs_4 bench of the sign-off (VGND at vdd) reads 0.199 pA.

Clocked cells
~~~~~~~~~~~~~

A clocked cell (cpff_1) carries an ``ff`` group whose ``next_state`` is given with the cell, and the latch
nodes that hold IQ and its complement, which ``.nodeset`` loads before each vector, so no clock pulse is
spent on setting the state. A run stops before any simulation when the netlist lacks those nodes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - CK to Q (``rising_edge``, ``non_unate``)
     - one transient at each grid point of clock slew and load, from the stored complement of the new
       value, for each state of the data pins that changes Q; each entry is that of the slowest state
   * - setup and hold (``setup_rising``, ``hold_rising``) of each data pin's rise and fall
     - a search at each grid point of clock slew and pin slew, for each state of the other data pins and
       the stored value under which the pin moves the next state; each entry is the worst state
   * - capacitance and internal energy of each input
     - the input rising and falling with Q held, over its slews; a data pin with the clock low and high, and
       each figure the larger. The clock's state is the first in which its rise keeps Q.
   * - energy of the CK to Q arc
     - supply energy of the clock rise that moves Q, less the load's C x vdd^2 where Q rises, the leakage,
       and the energy of the clock's own rise at that slew, so that a tool adding the clock pin's and the
       arc's energy counts the clock once
   * - leakage_power
     - operating point of each state of the data pins and the stored value with the clock low, ``when``
       naming the stored value by the output (``D&!SCB&Q&!CK``)
   * - ``min_pulse_width_high`` of the clock
     - a search of the clock's high time at its largest slew, for each state of the data pins that writes
       a value over its complement; the longest of them

The internal energy of cpff_1's CK to Q arc therefore leaves out the clock's own rise, which the Liberty
gives once, in the ``internal_power`` group of CK, as a tool expects. A simulation of the supplies over a
clock rise that moves Q includes that rise, so the sign-off's arcs item (``signoff run signoff/ignis.toml
--only arcs``) reads 88.15 fJ from ngspice against 62.54 fJ for the arc's rise_power plus fall_power at
tt_025C_1v80, 0.01 ns and 0.5 fF. The 25.6 fJ between them is close to two clock rises (CK's rise_power is
13.1 fJ at that slew). A hand estimate in the review of the library at commit ced80e5 (issue 24) put
17.4 fJ of the arc's energy in charging nodes m, x and Q and the rest in the pass stacks writing against the
latch. That estimate was not repeated here.

A search runs inside the session. It tries the easy end of its bracket, which must pass and gives the
settled CK to Q delay, then the hard end, which must fail, then halves the bracket 10 times. The bracket
runs from 0.5 ns plus the two half ramps on the failing side of the clock edge to 1.0 ns plus the two half
ramps on the passing side, so a step is 1.5 to 3.9 ps. Offsets are taken between the half-vdd points of the
pin and the clock. Q is read 1 ns after the later edge's ramp has ended, plus 60 ps a pF of load. A trial
passes when Q lies within 10 % of vdd of the rail that ``next_state`` gives and either Q changes with a CK
to Q delay no more than 10 % above the settled one, or Q does not change and never leaves its rail by more
than 10 % of vdd. Trials take a step of at most 10 ps, which ngspice shortens on every edge. Python reads
back every trial: each must sit where the bisection puts it, the easy end must pass and the hard end fail,
or the vector fails. A table whose setup and hold of the same edge add up to less than zero fails the run.
cpff_1 takes 146 searches and 72 other vectors a corner, 3,648 simulations in all; its two sessions run
side by side and take about 6 min on 2 cores, nearly the whole run (``reports/char.md``).

The shortest clock pulse that writes is searched the same way, with the clock's fall in place of the pin's
edge. The clock rises at the base time, D already holds the value to be written over its complement, and the
bracket runs from a high time of 0.02 ns, which must fail, to 1.0 ns plus the clock's ramp, which must pass
and gives the settled CK to Q delay, so a step is 1.2 ps. High times are taken between the half-vdd points of
the clock's rise and fall. A pulse narrower than its ramp is a triangle with the ramp's slopes, which peaks
below vdd as a real pulse that short does. The pulse that writes grows with the clock slew (in a probe of the
layout before the cpff_1 revision, 0.12 ns at 0.01 ns and 0.21 ns at 0.15 ns for a written 0 at tt), so the
search runs at CK's max_transition, and the one figure holds at every slew the cell allows. The Liberty gives
it as ``min_pulse_width_high`` on CK, a value and no table, as the kit's Liberty gives it on CLK of
sky130_fd_sc_hs__dfxtp_1. The low phase is not characterised, so the Liberty gives no ``min_pulse_width_low``.
``tests/test_cpff_1_pulse.py`` checks the committed figure with a deck of its own (``benches/cpff_1_pulse.sp``
through ``signoff sim``) at both corners and for both values: the cell writes with a pulse 5 ps longer and
fails with one 30 % shorter.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clock slew (index_1 of CK to Q)
     - 0.01, 0.04, 0.08 and 0.15 ns
   * - CK's max_transition
     - 0.15 ns at both corners, the last clock slew of every table
   * - constraint tables
     - clock slew 0.01, 0.08 and 0.15 ns (index_1) by pin slew 0.01, 0.15 and 1.5 ns (index_2), template
       ``ignis_constraint``
   * - clock slew of ``min_pulse_width_high``
     - 0.15 ns
   * - pin energy tables
     - ``ignis_pin_energy`` over the input slews, ``ignis_clock_energy`` over the clock slews
   * - Q load of the searches and of the pin vectors
     - 10 fF (load index 2)

The clock axis stops at CK's max_transition of 0.15 ns. cpff_1's sampling pulse follows the CK slew, and
the write of 1 at tt loses margin fastest: ``benches/cpff_1_write.sp`` on the extracted cell, without
mismatch (``signoff sim signoff/ignis.toml cpff_1_write --samples 0 --at slew=0.3n,0.5n,1n``), keeps 18 ps
at a 0.3 ns edge and does not write a 1 at 0.5 ns at tt, and keeps 60 and 19 ps at 0.3 and 0.5 ns at ss.
Over 30 mismatch samples at 0.15 ns the least margin is 35.9 ps at tt and 52.4 ps at ss (section
Retention flip-flop cpff_1). The characteriser
states the limit once (``CLOCK_MAX_TRANSITION`` in ``ignis.char.sequential``), and both clock indices end
at it. ``make platform`` reads the least max_transition of the clock pins back from the Liberty into
``clock_max_transition`` of ``ignis.tcl``, and ``flow/ignis/derate.tcl``, which ORFS sources after every
``read_sdc``, holds the clock network to it. Clock tree synthesis characterises its buffers up to that slew
(``configure_cts_characterization -max_slew``), each clock's source port gets it as its
``set_max_transition``, and from global routing on, where clocks are propagated, OpenSTA checks every CK
pin against its own max_transition. ``set_max_transition -clock_path`` is not used, because the OpenSTA of
this flow applies a clock's limit only as a data-path limit, to the clock's network and to every path it
launches alike.

cpff_1 is hold-safe when one cpff_1 can drive the D of the next with no buffer between them.
``ignis.views.hold`` reads a Liberty file and, for each clocked cell and each data pin that ``next_state``
follows (D, and not SCB), takes every entry of the pin's hold table at a clock slew up to the clock's
max_transition and a pin slew up to 0.15 ns (a Q driving the next D directly sees a few fF, at which its edges
stay below 0.1 ns). It compares each with CK to Q of the same Q edge (D's rising hold against Q's rise) at the
lightest load and the same clock slew, interpolated on the CK to Q table's own clock index, and returns every
margin and the least. A missing table, a template whose variables are not those of the table, an index out of
order, a clock pin without max_transition or a file that does not parse fails the check. ``reports/char.md``
gives the least margin of each corner, and ``tests/test_hold.py`` holds every margin of the committed Liberty
above zero at both corners.

The supplies are declared by role, as below. Vigilant cells follow the kit's always-on cells
(``sky130_fd_sc_hd__lpflow_clkbufkapwr_1`` puts its kept rail on ``backup_power``), so their kept ground,
GND, is ``backup_ground``. OpenSTA, Yosys and OpenROAD read both files without a warning. ccs_4, tap_1 and fill_1 are also ``dont_use`` and
``dont_touch``, because the insertion step places them.

.. list-table::
   :header-rows: 1

   * - Role
     - VPWR
     - GND
     - VGND
     - Cell attributes
   * - vigilant (bufv_2)
     - primary_power
     - backup_ground
     - primary_ground, a feed-through
     - ``always_on``; signal pins relate to VPWR and GND
   * - switch (ccs_4)
     - primary_power
     - primary_ground
     - internal_ground, ``switch_function : "!SC"``, ``pg_function : "GND"``
     - ``switch_cell_type : coarse_grain``; SC is the ``switch_pin``
   * - tap (tap_1)
     - primary_power
     - primary_ground
     - primary_ground, a feed-through
     - ``is_tap_cell``
   * - fill (fill_1)
     - primary_power
     - primary_ground
     - primary_ground, a feed-through
     - ``is_filler_cell``
   * - gated
     - primary_power
     - pwell
     - primary_ground
     - signal pins relate to VPWR and VGND
   * - retention (cpff_1)
     - primary_power
     - backup_ground, the latch's
     - primary_ground
     - ``retention_cell``; SCB carries ``retention_pin (save_restore, 0)``; D and CK relate to VGND, SCB
       and Q to GND, and Q's ``power_down_function`` is ``!VPWR + GND``

The ``specify`` delays of a Verilog model are the tt_025C_1v80 entries at slew 0.15 ns and load index 2.
``make lib`` stops when a combinational delay lies outside the table of any corner, or when an arc, a
constraint or a ``min_pulse_width_high`` is missing at one. An edge arc (clock to Q), like a setup or hold,
needs only to be present at every corner, and its delay is not compared with the other corners' tables. A
clocked cell's block also holds ``$setuphold`` for each edge of each data pin, at clock and pin slew 0.15 ns,
and ``$width(posedge CK, ...)`` with the clock's ``min_pulse_width_high``. The simulators on this
machine (Icarus Verilog 13 and Verilator 5.046) do not run timing checks; Verilator warns "Timing checks
are not supported", so no gate-level run here shows a violation being flagged.

The figures below are those of the committed Liberty, which ``make bench-char`` also writes to
``reports/char.md`` together with the time of the run. The sign-off simulates bufv_2's and cpff_1's tables,
constraints, capacitance, leakage and energy again. ccs_4 has no arc, and its
bench stands in for the arcs check, so its capacitance is held by a test to a hand calculation of the gate
oxide and its off leakage to the CCS gate length study.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - bufv_2 cell_rise / cell_fall at 0.15 ns, 20 fF
     - 0.165 / 0.181 ns
     - 0.232 / 0.239 ns
   * - bufv_2 A capacitance
     - 2.62 fF
     - 2.57 fF
   * - bufv_2 leakage, mean of the states (worst)
     - 4.42 pW (5.63 pW, A low)
     - 12.0 pW (14.1 pW, A high)
   * - ccs_4 SC capacitance
     - 8.27 fF
     - 8.02 fF
   * - ccs_4 leakage, off with VGND at vdd (``when : "!SC"``)
     - 0.326 pW
     - 12.2 pW
   * - tap_1 and fill_1 leakage
     - 0
     - 0
   * - cpff_1 CK to Q rise / fall at 0.15 ns, 10 fF
     - 0.226 / 0.239 ns
     - 0.340 / 0.372 ns
   * - cpff_1 D / CK / SCB capacitance
     - 1.86 / 4.43 / 1.96 fF
     - 1.83 / 4.37 / 1.91 fF
   * - cpff_1 leakage, mean of the states with CK low (worst)
     - 320 pW (325 pW, D&!SCB&!Q)
     - 2238 pW (2476 pW, D&!SCB&!Q)

VGND of the tables
~~~~~~~~~~~~~~~~~~

Every table of a gated or retention cell is taken with VGND held at 0 V, as in a coarse-grain library.
In a row VGND sits on the row's ccs_4 and rises while the row switches, by up to the bounce budget of the
specification (5 % of vdd, 90 mV at tt_025C_1v80 and 80 mV at ss_100C_1v60). Every edge that discharges
into VGND is then slower than the tables say. ``make derate`` runs the reference-point vectors of every
gated and retention cell again with VGND held at the budget by a DC source, keeps each side state's worst
as the tables do, and writes ``reports/derate.md`` with the ratio of each figure to its value at 0 V. A
constraint below 0.01 ns, or below zero, is given by its shift alone, because a ratio above 1 would move a
negative constraint the easy way. The figures below come from that report.

.. list-table::
   :header-rows: 1

   * - cpff_1 figure at 0.15 ns and 10 fF
     - tt_025C_1v80, 0 V / 90 mV
     - ss_100C_1v60, 0 V / 80 mV
   * - CK to Q rise
     - 0.226 / 0.256 ns (1.135)
     - 0.340 / 0.398 ns (1.170)
   * - CK to Q fall
     - 0.239 / 0.255 ns (1.070)
     - 0.372 / 0.406 ns (1.093)
   * - D hold rise / fall
     - 0.066 / 0.068 ns (1.029), 0.025 / 0.051 ns (2.000)
     - 0.104 / 0.111 ns (1.075), 0.066 / 0.096 ns (1.441)
   * - SCB hold rise
     - 0.080 / 0.107 ns (1.341)
     - 0.117 / 0.164 ns (1.400)
   * - largest delay ratio, largest constraint ratio
     - 1.135, 2.000
     - 1.170, 1.441

Late paths through a gated cell must be derated by the largest delay ratio of the corner, and setup and
hold checks by the largest constraint ratio, with a negative constraint moved by its shift (up to 20 ps at
tt and 23 ps at ss). The largest ratio at tt belongs to D's falling hold, which is short (25 ps) and grows by
25 ps; its largest shift at ss, 53 ps, is SCB's falling setup. No flow step applies these yet: the block's
timing step, which will, comes with the gated buffer (issue 17), and until then the block is timed on the
tables as they are.

VGND held for a whole edge is harsher than a row's own bounce. ``tests/test_derate.py`` clocks two cpff_1
together on one ccs_4, the densest row of cpff_1 that keeps the budget at both corners (three on one switch
go past it), and holds its slowing of CK to Q below the held figure. Its deck, run for this release on the
extracted cells, gives a peak of 81 mV (tt) and 74 mV (ss), 115 and 106 mV with three, and a slowing of 7.1
to 14.5 ps at tt and 14.3 to 24.8 ps at ss, against 16.8 to 30.5 and 34.6 to 57.8 ps with VGND held. The same test takes CK
to Q at the reference point in a deck of its own, with VGND held at 0 V and at the budget, and holds the
characteriser's shift within a fifth of it at both corners. Every vector of cpff_1 writes with VGND at the
budget, since its pulse is sized to write there (DR-40). D's hold at the budget (0.068 and 0.051 ns at tt)
still lies below the fastest CK to Q (0.114 and 0.131 ns), so a launch from a quiet row into a bouncing one
keeps hold margin, though less than the tables show (DR-41).

ORFS platform
-------------

``flow/ignis/`` is an OpenROAD-flow-scripts platform for the library. ``make platform`` writes the files
that it reads from ``build/platform/``: the sky130hs technology LEF with the site ``ignis_unit`` added, the
LEF of every cell merged into one file, a KLayout technology and ``ignis.tcl``, which holds the template's
tracks and the switch and tap reach of the specification for the platform's Tcl. The cells' GDS comes
from ``build/gds/`` and the Liberty from ``lib/``. The KLayout technology takes the LEF/DEF layer map of the
sky130hd platform. The sky130hs one, as the design review records in DR-21, streams routing to GDS layers
1 to 9, which neither Magic nor the kit's deck reads. ``ignis.platform`` refuses a technology whose
routing and special routing do not go to the drawing datatype (20).

.. list-table::
   :header-rows: 1

   * - File
     - Does
   * - ``config.mk``
     - the platform's variables
   * - ``make_tracks.tcl``
     - li1 on the pin grid, met1 on the template's tracks, met2 to met5 as in the kit's platforms
   * - ``tapcell.tcl``
     - ``tapcell`` with tap_1
   * - ``pdn.tcl``
     - VPWR and GND followpins on met1, straps on met4 and met5
   * - ``insert.tcl``
     - row switches, fillers and the ``VGND_r<i>`` nets, before global routing
   * - ``no_buffer.tcl``
     - replaces the resizer's repairs and clock tree synthesis by a note
   * - ``setRC.tcl``, ``fastroute.tcl``
     - the sky130hs wire parasitics and the routing layers

VGND is the virtual ground of each row here, while in the kit's cells it is the true ground. ``pdn.tcl``
therefore joins only VPWR and GND, and VGND is never given to ``global_connect`` or pdngen.

``insert.tcl`` runs as ``PRE_GLOBAL_ROUTE_TCL``, after the last detailed placement. In every row that holds
a cell other than tap_1 and fill_1 it places n ccs_4 evenly, where n is the row's length divided by twice
the switch reach less one switch and one tap width, rounded up. A switch that would overlap a tap moves to
the tap's right, which that margin allows for. Each switch's SC joins the net of ``IGNIS_SWITCH_NETS``
whose driver lies nearest, first by row and then along it. Detailed placement then makes room, fill_1
fills every gap, and each row's VGND pins are tied to a special net ``VGND_r<i>`` that is never routed.
Fillers go in before routing because a filler placed after detailed routing would lay its VGND bar over a
signal wire on met1 track 1. The nwell and implants of fill_1 keep the wells of neighbouring cells joined
to their taps.

``tapcell`` staggers alternate rows, so within one row its taps lie twice the given distance apart. The
tap reach of the specification is judged within a row, so the distance given is half the reach less one
site.

bufv_2 is always-on, and the resizer never takes an always-on cell as a buffer. The library therefore holds
no buffer for the resizer yet: ``repair_design``, ``repair_timing`` and ``clock_tree_synthesis`` would stop
with RSZ-0022, and ``remove_buffers`` would delete the buffers that a design asks for. ``no_buffer.tcl``
replaces them by a note, the ports are not buffered, and timing-driven placement is off. A design on this
platform is therefore placed and routed as written, and its timing is not repaired.

A design on the platform
~~~~~~~~~~~~~~~~~~~~~~~~

The platform reads its views from the project, so ``make gds platform`` must have run there before ORFS
starts. A clone holds no GDS until ``make gds`` or ``make cells`` has drawn the cells into ``build/gds/``,
and ``make platform`` draws none. The platform takes the project's root as two levels above
``PLATFORM_DIR``, so a design's ``config.mk`` can lie anywhere. It sets the following.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
   * - ``PLATFORM``
     - ``ignis``
   * - ``PLATFORM_DIR``
     - the absolute path of ``flow/ignis`` in the project
   * - ``DESIGN_NAME``
     - the top module
   * - ``SYNTH_NETLIST_FILES``
     - a structural netlist of the library's cells
   * - ``SDC_FILE``
     - the constraints
   * - ``DIE_AREA``, ``CORE_AREA``
     - in um
   * - ``IGNIS_SWITCH_NETS``
     - the nets that drive the SC pins of the row switches. ``insert.tcl`` joins each ccs_4 to the one whose
       driver lies nearest, and stops on a name that is not a driven net of the design.

``PLACE_DENSITY`` is 0.50 unless the design sets it (the block sets 0.30), and ``IGNIS_PLATFORM_BUILD``
is the project's ``build/platform/``. The library holds no gated logic cell yet, so a design is given as a
netlist of cells, as ``flow/block/`` is, and synthesis from RTL has not been run on the platform. The
platform reads only the tt_025C_1v80 Liberty (``LIB_FILES``, to which ``ADDITIONAL_LIBS`` is added), so
every timing figure of the flow, the finish report included, is at tt. The ss corner is timed apart, as in
Reading the views below. The flow runs from any folder:

::

    make -C $FLOW_HOME DESIGN_CONFIG=/path/to/config.mk WORK_HOME=/path/to/work finish

The results are in ``results/ignis/<DESIGN_NICKNAME>/base/`` under ``WORK_HOME``, with ``DESIGN_NICKNAME``
taken from ``DESIGN_NAME`` unless it is set, and the final views are ``6_final.odb``, ``.def``, ``.v``,
``.gds`` and ``.spef``. A ``config.mk`` outside the project that sets only the variables of the table, with
the block's netlist, constraints and areas, ran to ``finish`` at commit ced80e5 and placed 10 row switches in
5 non-empty rows at the density of 0.50.

Routed block
------------

``flow/block/`` is a structural design, ``ignis_block``, that uses every row cell drawn so far. ``make
block`` runs it through ORFS on the platform into ``build/block/orfs/`` and copies ``6_final.odb``,
``6_final.gds``, ``6_final.def`` and ``6_final.v`` to ``build/block/``, where the sign-off's routed check
reads them. ORFS writes its output to ``build/block/orfs.log``. While it runs, a line every 20 s gives
the stage it has reached, and a failing run is named by that stage, with the end of the log. ORFS runs as
one ``finish`` target, because a stage target run on its own redoes the stages before it. A lock on
``build/block.lock`` stops a second ``make block`` in the same clone before it deletes the first one's work,
and it is released as soon as the first one ends, whether it passed or failed.
The block grows with each new row cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - SC
     - input
     - root of the SC tree, a bufv_2 driving four bufv_2 leaves
   * - SCB
     - input
     - root of the SCB tree, built the same way
   * - SC_LEAF[3:0]
     - output
     - the SC leaves, which drive the SC pins of the row switches
   * - SCB_LEAF[3:0]
     - output
     - the SCB leaves
   * - CK
     - input
     - clock of the two cpff_1, constrained at a 5 ns period
   * - D
     - input
     - data of the first cpff_1
   * - Q[1:0]
     - output
     - the two cpff_1 outputs; Q[0] also feeds the second cpff_1, whose SCB comes from another leaf

The leaves are ports because floorplanning removes cells that drive nothing. The core is 70.56 by 33.3 um
in ten rows, and the taps and ccs_4 come from the platform. OpenROAD times the paths through cpff_1 with
the tt_025C_1v80 Liberty: the finish report of the build for this release gives a worst setup slack of
3.78 ns at the 5 ns clock, and no slew, capacitance or fanout violation. The block's build does not yet
check hold or the ss corner (issue 17, DR-32). The ports take no buffers (``DONT_BUFFER_PORTS``), so Q
leaves the block straight from the latch's driver.

Placement check
~~~~~~~~~~~~~~~

``python -m ignis.checks.placement FILE [FILE ...] [--switch-netlist NETLIST] [--template TOML]`` reads a
DEF, or an ODB through ``openroad``, and prints the three figures that the specification bounds. A cell's
outline is its sites times the site width, in the DEF's own ``UNITS DISTANCE MICRONS``. VGND is joined by
abutment alone, so an empty site cuts the track, and the check measures along the runs of a row, a run
being cells whose outlines touch. The nwell of every cell ends 0.19 um past its sides, so an empty site also
parts the wells of two runs, and taps are measured along runs as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``rows_without_ccs``
     - rows with a run that holds a cell other than tap_1 and fill_1 and no ccs_4, summed over the files
   * - ``ccs_reach_um``
     - over runs with a ccs_4, the farthest point of the run from the nearest ccs_4 outline in it
   * - ``tap_reach_um``
     - over every run, the farthest point of the run from the nearest tap_1 outline in it

A reach is taken to the nearest edge of a ccs_4 or tap_1 outline, never to the cell's centre, and the
specification's rows ccs_reach and tap_reach ("from a ccs_4", "from a tap_1") are read in that sense. A run
whose far end lies 29.76 um from the edge of its ccs_4, and 31.20 um from its centre, reads 29.76 um.

A row counts once however many of its runs lack a switch, so the figure stays a number of rows. The check
fails, and prints no figure, on a missing, garbled or cut file (no ``END DESIGN``, or text after it), a
master that is not a library cell, a cell on no row, overlapping cells, a run of cells with no tap_1, or a
design whose non-empty rows hold no ccs_4 at all. With ``--switch-netlist`` it reads the extracted netlist
of ccs_4, fails unless every transistor is the template's switch device (``sky130_fd_pr__nfet_01v8``)
from VGND to GND gated by SC, and adds each row's switch width to its row line. The sign-off's
``placement`` bench runs it on the block with that netlist. The rows hold at both corners, because
placement has no corner.

The figures below come from ``make block`` at commit ced80e5 and then ``signoff sim signoff/ignis.toml
placement``, which runs the sign-off's ``placement`` bench alone on ``build/block/6_final.def``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Block
     - Limit
   * - rows_without_ccs
     - 0 (7 non-empty rows of 10)
     - at most 0
   * - ccs_reach_um
     - 19.20
     - at most 30
   * - tap_reach_um
     - 12.96
     - at most 14
   * - ccs_4 per non-empty row
     - 2 (10.8 um of switch width), 14 in all
     -

The ccs_deleted fault (``tests/faults/ccs_deleted.patch``) leaves the first non-empty row without a switch,
and the sign-off's faults check rebuilds the block with it and sees rows_without_ccs read 1.

Reading the views
-----------------

A design outside ORFS reads the library from the project as below. The cell LEF carries no technology. It
goes with the sky130hs technology LEF of ORFS, which the platform also takes, and the site LEF
``cells/ignis_unit.lef``. ``make platform`` writes the same technology with the site added,
``build/platform/ignis.tlef``, and all the cell LEF in one file, ``build/platform/ignis_cells.lef``, and
either pair can be read.

.. list-table::
   :header-rows: 1

   * - View
     - Files
   * - technology LEF
     - ``$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef``
   * - site and cell LEF
     - ``cells/ignis_unit.lef``, ``cells/<cell>/<cell>.lef``
   * - Liberty
     - ``lib/ignis__tt_025C_1v80.lib``, ``lib/ignis__ss_100C_1v60.lib``
   * - Verilog models
     - ``cells/<cell>/<cell>.v``
   * - GDS
     - ``build/gds/<cell>.gds``, once ``make gds`` or ``make cells`` has run

The two Liberty files hold the same cells. Read one after the other with no corners defined, they leave
OpenSTA timing against the last one read: with tt read first and ss second, the block's path from reg_0 to
Q[0] takes 0.292 ns, the ss figure, where tt alone gives 0.174 ns. Both corners are read as follows, here
on the block, from the project's root with ``sta -no_init -exit FILE``.

::

    define_corners tt ss
    read_liberty -corner tt lib/ignis__tt_025C_1v80.lib
    read_liberty -corner ss lib/ignis__ss_100C_1v60.lib
    read_verilog build/block/6_final.v
    link_design ignis_block
    read_sdc flow/block/constraint.sdc
    report_checks -corner ss -path_delay min_max

In OpenROAD (``openroad -no_init -exit FILE``) the same lines apply with ``read_db
build/block/6_final.odb`` in place of ``read_verilog`` and ``link_design``, because the database holds the
technology and the cells. A DEF takes the LEF first, with ``FLOW_HOME`` set in the environment:

::

    read_lef $::env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
    read_lef cells/ignis_unit.lef
    foreach lef [glob cells/*/*.lef] { read_lef $lef }
    read_liberty lib/ignis__tt_025C_1v80.lib
    read_def build/block/6_final.def
    read_sdc flow/block/constraint.sdc
    report_checks

These commands were run on the block of ``make block`` of this release, and none printed a warning. They
read no wire parasitics and keep the clock ideal. At ss the worst setup slack is 3.71 ns, at Q[0], and the
hold slack of reg_1 is the one given under Sequence rules.
