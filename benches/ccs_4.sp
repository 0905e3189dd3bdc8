ccs_4 on-resistance and off-current

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the
* .spiceinit of its runs; without it the ss off-current reads lower (CCS gate length study,
* section Simulator mode)

xon  sc_on  vpwr vgnd_on  0 ccs_4
xoff sc_off vpwr vgnd_off 0 ccs_4

vpwr vpwr 0 {vdd}
vscon sc_on 0 {vdd}
vscoff sc_off 0 0
vdon vgnd_on 0 0.05
vdoff vgnd_off 0 {vdd}

.options gmin=1e-15
.op

.control
set num_threads=1
run
let ron = 0.05 / (-i(vdon))
let ioff = -i(vdoff) * 1e12
echo "ron_ohm = $&ron"
echo "ioff_pa = $&ioff"
.endc

.end
