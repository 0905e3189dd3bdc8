ignis-slice cell library
========================

The library is drawn on one template, ``ignis_unit``, for the SKY130 process. Every cell is a whole
number of 0.48 um sites wide and 3.33 um high. Gated cells run between VPWR and a virtual ground, VGND,
and vigilant cells between VPWR and the true ground, GND. Every cell carries the VPWR rail, the GND rail
and the VGND track as pins, so a row abuts with VGND continuous.

Template
--------

The values below are read from ``template/ignis_unit.toml`` and checked by ``ignis.template`` against
the drawing rules.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - site
     - ``ignis_unit``, 0.48 x 3.33 um, SYMMETRY Y, rows alternate N and FS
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
   * - pin grid
     - li1 at x = 0.24 + 0.48 i and y = 0.185 + 0.37 j, j from 2 to 7
   * - CCS gate length
     - 0.25 um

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
     - sky130_fd_pr__nfet_01v8, L = 0.25 um
     -

Drawing rules are frozen from c4m-pdk-sky130 into ``ignis/layout/rules.toml`` by
``python -m ignis.layout.rules_gen``, with a few rules that PDKMaster does not model (npc enclosure of a
poly licon, Vt implant enclosure of a gate, the 0.06 um end enclosure of a diffusion licon) taken from
the kit's rules.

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
     - four nfet_01v8 fingers, W = 1 um, L = 0.25 um
   * - bufv_2
     - 5
     - vigilant buffer, X = A, on VPWR and GND with VGND passing through
     - nfet_01v8 0.74 um and pfet_01v8_hvt 1.05 um in the first stage, twice that in the second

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

ccs_4 drains are its outer and centre columns, so three mcons join the switch to the VGND track. Its
sources reach the GND rail through li1 and the rail's six mcons. At the bounce budget of 5 % of vdd across
the switch, a ccs_4 carries 0.28 mA at tt_025C_1v80 (90 mV over 319.7 ohm), about 0.09 mA a VGND mcon.
A row's switch width is set by the number of ccs_4 instances placed in it and never by resizing the cell.

Results
-------

The figures below come from ``signoff sim signoff/ignis.toml ccs_4`` on the netlist that Magic extracts
from the drawn layout. The limits are those of the rows ``ccs_4_ron`` and ``ccs_4_ioff`` of the sign-off
configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Limit
   * - on-resistance, SC = vdd, 50 mV across
     - 319.7 ohm
     - 517.5 ohm
     - at most 600 ohm
   * - off-current, SC = 0, vdd across
     - 0.13 pA
     - 10.7 pA
     - at most 40 pA

The per-um figures of nfet_01v8 behind the choice of L are in the CCS study report, made by
``python -m ignis.ccs_study``. Drawn areas are 1.60 um2 (tap_1), 9.59 um2 (ccs_4) and 7.99 um2 (bufv_2),
as signoff's lvs check reports them.
