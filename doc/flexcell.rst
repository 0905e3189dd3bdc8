c4m-flexcell trial for bufv_2
=============================

c4m-flexcell 0.4.7 builds each cell from a ``StdCellCanvas``, which sets the cell height,
the horizontal placement grid, the rail widths, the nwell edge and the transistors.
c4m-pdk-sky130 0.2.7 ships one such canvas for its ``StdCellLib`` (5.60 um high on a
0.76 um grid with 0.95 um rails). The trial builds its own canvas from the ignis template
and asks the factory for ``buf_x2``, the nearest cell to bufv_2. The layout is exported to
GDS with pdkmaster-io-klayout and checked with the kit's KLayout deck.

Running the trial
-----------------

The trial is run from the work tree::

   .venv/bin/python -m ignis.cells.flexcell_trial

It writes ``build/flexcell/buf_x2.gds`` and the deck report ``build/flexcell/buf_x2_drc.xml``,
then prints the marker count by rule. The deck is run as::

   klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
      -rd input=buf_x2.gds -rd top_cell=buf_x2 -rd report=buf_x2_drc.xml \
      -rd feol=1 -rd beol=1 -rd offgrid=1

Note that the deck reads ``top_cell`` and runs no front-end or back-end rules unless
``feol`` and ``beol`` are set. The script exits non-zero when KLayout or the deck is
missing or when no report is written. One run took 17 s (8.6 s to build the cell and
8.3 s in the deck).

The canvas is set up as follows.

==========================================  ====================================
Parameter                                   Value
==========================================  ====================================
``cell_height``                             3.33 um
``cell_horplacement_grid``                  0.48 um
``m1_vssrail_width``, ``m1_vddrail_width``  0.48 um
``well_edge_height``                        1.70 um
``nmos``                                    nfet_01v8, 0.84 um minimum width
``pmos``                                    pfet_01v8_hvt, 0.84 um minimum width
==========================================  ====================================

Result
------

The generator accepts the 3.33 um height and gives a ``buf_x2`` of 2.40 x 3.33 um (five
sites). The deck reports 31 markers.

=================  =======
Rule               Markers
=================  =======
difftap.3          2
li.3               4
licon.1            4
licon.2            4
licon.3            8
licon.5            7
nsdm_psdm_overlap  2
**Total**          **31**
=================  =======

Most markers lie under the rails, where the tap contacts merge with the source contacts
into non-rectangular licon shapes and the psdm of the tap row overlaps the nsdm of the
n-diffusion. The li.3 markers lie between the rails and the i and q strips, and difftap.3 is
flagged at the jogs of the transistor diffusion.

The cell does not fit the template in the following points.

==========  =============================================  ===========================================================================
Item        Template                                       buf_x2 from flexcell
==========  =============================================  ===========================================================================
Rails       met1, 0.48 um wide, centred on y = 0 and 3.33  li1 only, inside the cell (y = 0 to 0.48 and 2.85 to 3.33), no met1 or mcon
VGND track  met1 from y = 0.38 to 0.65                     none
Net names   VPWR, GND, A, X                                vdd, vss, i, q
Pins        on the 0.48 x 0.37 um pin grid                 li1 strips off the grid (i at x = 0.515 to 0.685, q at x = 1.15 to 1.32)
nwell       from y = 1.70, 0.19 um overhang                from y = 1.70, 0.18 um overhang
Devices     nfet_01v8 and pfet_01v8_hvt                    as set in the canvas (hvtp is drawn)
==========  =============================================  ===========================================================================

Conclusion
----------

c4m-flexcell makes no ``buf_x2`` at 3.33 um that passes the kit's deck, and its cells
carry li1 rails, no VGND track and li1 pins off the pin grid. bufv_2 is therefore drawn with the project's
own gdstk generator.
