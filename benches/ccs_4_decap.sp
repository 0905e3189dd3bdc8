ccs_4 decoupling: VGND bounce and wake-up with and without a VPWR-to-VGND capacitor

* the figures need ngspice's HSPICE compatibility mode (ngbehavior=hsa), which signoff sets in the
* .spiceinit of its runs

* the capacitor that the empty upper half of ccs_4 could hold: a pfet_01v8 of 2.2 um by 1.05 um
* with its gate on VGND and its diffusion and nwell on VPWR
.param wcap=1.05 lcap=2.2

* load of the bounce copies: a current pulse into VGND with a 100 ps base, about the current
* that lifts VGND by 5 % of vdd at ss
.param ipeak=0.25m

vpwr vpwr 0 {vdd}

* bounce, SC high and the pulse at 1 ns
vscon scon 0 {vdd}
xbp scon vpwr vb_plain 0 ccs_4
xbd scon vpwr vb_decap 0 ccs_4
xcb vpwr vb_decap vpwr vpwr sky130_fd_pr__pfet_01v8 w={wcap} l={lcap}
ibp vpwr vb_plain pwl(0 0 1n 0 1.05n {ipeak} 1.1n 0)
ibd vpwr vb_decap pwl(0 0 1n 0 1.05n {ipeak} 1.1n 0)

* wake-up, VGND starts at vdd and SC rises in 100 ps at 1 ns
vscw scw 0 pwl(0 0 1n 0 1.1n {vdd})
xwp scw vpwr vw_plain 0 ccs_4
xwd scw vpwr vw_decap 0 ccs_4
xcw vpwr vw_decap vpwr vpwr sky130_fd_pr__pfet_01v8 w={wcap} l={lcap}
.ic v(vw_plain)={vdd} v(vw_decap)={vdd}

* capacitance of the decoupling device with VGND near GND, from its current while VGND falls
* by vdd in 1.8 ns
vramp vr 0 pwl(0 {vdd} 1n {vdd} 2.8n 0)
xcr vpwr vr vpwr vpwr sky130_fd_pr__pfet_01v8 w={wcap} l={lcap}

.options gmin=1e-15

.control
set num_threads=1
tran 1p 3n
let supply = v(vpwr)[0]
let budget = 0.05 * supply
let middle = 0.5 * supply
meas tran peak_plain max v(vb_plain) from=0.9n to=3n
meas tran peak_decap max v(vb_decap) from=0.9n to=3n
meas tran wake_plain trig v(scw) val=$&middle rise=1 targ v(vw_plain) val=$&budget fall=1
meas tran wake_decap trig v(scw) val=$&middle rise=1 targ v(vw_decap) val=$&budget fall=1
meas tran ramp_current find i(vramp) at=2.7n
let bounce_plain_pct = 100 * peak_plain / supply
let bounce_decap_pct = 100 * peak_decap / supply
let wake_plain_ps = wake_plain * 1e12
let wake_decap_ps = wake_decap * 1e12
let decap_ff = ramp_current / (supply / 1.8e-9) * 1e15
echo "bounce_plain_pct = $&bounce_plain_pct"
echo "bounce_decap_pct = $&bounce_decap_pct"
echo "wake_plain_ps = $&wake_plain_ps"
echo "wake_decap_ps = $&wake_decap_ps"
echo "decap_ff = $&decap_ff"
.endc

.end
