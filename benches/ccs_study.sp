ccs study: on-resistance and off-current of candidate ccs_4 layouts against gate length

* the library's figures come from ngspice's HSPICE compatibility mode (ngbehavior=hsa), which
* ignis.ccs_study writes into .spiceinit; the study also runs this deck without it, because the
* default mode models a length on a bin edge with the lower bin (CCS gate length study, section
* Simulator mode)

* written into the run folder by ignis.ccs_study: corner.spice holds the kit's model section of
* the corner, .param vdd and .temp, and candidates.spice the extracted netlist of each candidate
* as subcircuit ccs_4_<tag>
.include corner.spice
.include candidates.spice
.options gmin=1e-15

vpwr vpwr 0 {vdd}

* switches on, SC = vdd, VGND of each cell at 50 mV through an ammeter
vgate g 0 {vdd}
von don 0 0.05
vm_on_0p15 don d_on_0p15 0
vm_on_0p17 don d_on_0p17 0
vm_on_0p18 don d_on_0p18 0
vm_on_0p20 don d_on_0p20 0
vm_on_0p25 don d_on_0p25 0
vm_on_0p35 don d_on_0p35 0
vm_on_0p50 don d_on_0p50 0
xon_0p15 g vpwr d_on_0p15 0 ccs_4_0p15
xon_0p17 g vpwr d_on_0p17 0 ccs_4_0p17
xon_0p18 g vpwr d_on_0p18 0 ccs_4_0p18
xon_0p20 g vpwr d_on_0p20 0 ccs_4_0p20
xon_0p25 g vpwr d_on_0p25 0 ccs_4_0p25
xon_0p35 g vpwr d_on_0p35 0 ccs_4_0p35
xon_0p50 g vpwr d_on_0p50 0 ccs_4_0p50

* switches off, SC on GND and vdd across
* these cells sit from 0 down to -vdd, so that the sub-ohm wires on VGND stay at 0 V: at vdd
* they limit the solution to about 10 fA; ignis.ccs_study renames each candidate's GND port to
* ground for this, because ngspice joins a net named GND to node 0
vneg neg 0 {-vdd}
vm_off_0p15 0 d_off_0p15 0
vm_off_0p17 0 d_off_0p17 0
vm_off_0p18 0 d_off_0p18 0
vm_off_0p20 0 d_off_0p20 0
vm_off_0p25 0 d_off_0p25 0
vm_off_0p35 0 d_off_0p35 0
vm_off_0p50 0 d_off_0p50 0
xoff_0p15 neg 0 d_off_0p15 neg ccs_4_0p15
xoff_0p17 neg 0 d_off_0p17 neg ccs_4_0p17
xoff_0p18 neg 0 d_off_0p18 neg ccs_4_0p18
xoff_0p20 neg 0 d_off_0p20 neg ccs_4_0p20
xoff_0p25 neg 0 d_off_0p25 neg ccs_4_0p25
xoff_0p35 neg 0 d_off_0p35 neg ccs_4_0p35
xoff_0p50 neg 0 d_off_0p50 neg ccs_4_0p50

* cells for the discharge, off as above with VGND on 1 pF that starts at 0 V
.param cdis=1p
cdis_0p15 vdis_0p15 0 {cdis}
cdis_0p17 vdis_0p17 0 {cdis}
cdis_0p18 vdis_0p18 0 {cdis}
cdis_0p20 vdis_0p20 0 {cdis}
cdis_0p25 vdis_0p25 0 {cdis}
cdis_0p35 vdis_0p35 0 {cdis}
cdis_0p50 vdis_0p50 0 {cdis}
xdis_0p15 neg 0 vdis_0p15 neg ccs_4_0p15
xdis_0p17 neg 0 vdis_0p17 neg ccs_4_0p17
xdis_0p18 neg 0 vdis_0p18 neg ccs_4_0p18
xdis_0p20 neg 0 vdis_0p20 neg ccs_4_0p20
xdis_0p25 neg 0 vdis_0p25 neg ccs_4_0p25
xdis_0p35 neg 0 vdis_0p35 neg ccs_4_0p35
xdis_0p50 neg 0 vdis_0p50 neg ccs_4_0p50
.ic v(vdis_0p15)=0 v(vdis_0p17)=0 v(vdis_0p18)=0 v(vdis_0p20)=0 v(vdis_0p25)=0 v(vdis_0p35)=0 v(vdis_0p50)=0

.control
set num_threads=1

* operating point, 50 mV across the on cells and vdd across the off cells
op
foreach l 0p15 0p17 0p18 0p20 0p25 0p35 0p50
  let ron_$l = 0.05 / i(vm_on_$l)
  let ioff_pa_$l = i(vm_off_$l) * 1e12
  print ron_$l ioff_pa_$l
end

* model bin of the first finger of each on cell, read back by ignis.ccs_study
foreach l 0p15 0p17 0p18 0p20 0p25 0p35 0p50
  echo "bin_$l"
  showmod m.xon_{$l}.x0.msky130_fd_pr__nfet_01v8 : lmin lmax wmin wmax
end

* second estimate of Ron from a 0 to 100 mV sweep, least-squares slope of
* V over I for the points from 0 to 50 mV (indices 0 to 10)
dc von 0 0.1 0.005
let vds = v(don)[0,10]
foreach l 0p15 0p17 0p18 0p20 0p25 0p35 0p50
  let id = i(vm_on_$l)[0,10]
  let ron_fit_$l = (mean(vds * id) - mean(vds) * mean(id)) / (mean(id * id) - mean(id) ^ 2)
  print ron_fit_$l
end

* second estimate of Ioff from the time VGND takes to fall 5 mV on its 1 pF,
* I = C dV / dt, with the junctions and the wiring as drawn
tran 1m 1
foreach l 0p15 0p17 0p18 0p20 0p25 0p35 0p50
  let start = v(vdis_$l)[0]
  let level = start - 0.005
  meas tran fall_$l when v(vdis_$l)=$&level fall=1
  let ioff_pa_tran_$l = 1e-12 * 0.005 / fall_$l * 1e12
  print ioff_pa_tran_$l
end
.endc

.end
