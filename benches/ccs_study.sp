ccs study: on-resistance and off-current of sky130_fd_pr__nfet_01v8 against gate length

* corner.spice is written into the run folder by ignis.ccs_study and sets
* the process (.lib), the supply (.param vdd) and the temperature (.temp)
.include corner.spice
.options gmin=1e-15

* W is written as a literal, as in an extracted netlist: W={w} can evaluate a hair
* below 5 um and select the neighbouring model bin, which at ss gives 20 % less Ioff
.csparam w=5

* switches on, Vgs = vdd, drains share the 50 mV source through ammeters
vgate g 0 {vdd}
von don 0 0.05
vm_on_0p15 don d_on_0p15 0
vm_on_0p18 don d_on_0p18 0
vm_on_0p25 don d_on_0p25 0
vm_on_0p35 don d_on_0p35 0
vm_on_0p50 don d_on_0p50 0
xon_0p15 d_on_0p15 g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15
xon_0p18 d_on_0p18 g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.18
xon_0p25 d_on_0p25 g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.25
xon_0p35 d_on_0p35 g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.35
xon_0p50 d_on_0p50 g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5

* switches off, Vgs = 0 and Vds = vdd
voff doff 0 {vdd}
vm_off_0p15 doff d_off_0p15 0
vm_off_0p18 doff d_off_0p18 0
vm_off_0p25 doff d_off_0p25 0
vm_off_0p35 doff d_off_0p35 0
vm_off_0p50 doff d_off_0p50 0
xoff_0p15 d_off_0p15 0 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15
xoff_0p18 d_off_0p18 0 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.18
xoff_0p25 d_off_0p25 0 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.25
xoff_0p35 d_off_0p35 0 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.35
xoff_0p50 d_off_0p50 0 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5

* switches for the gate sweep, Vds = vdd, gates on their own source
vsub gsub 0 0
vm_sub_0p15 doff d_sub_0p15 0
vm_sub_0p18 doff d_sub_0p18 0
vm_sub_0p25 doff d_sub_0p25 0
vm_sub_0p35 doff d_sub_0p35 0
vm_sub_0p50 doff d_sub_0p50 0
xsub_0p15 d_sub_0p15 gsub 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15
xsub_0p18 d_sub_0p18 gsub 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.18
xsub_0p25 d_sub_0p25 gsub 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.25
xsub_0p35 d_sub_0p35 gsub 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.35
xsub_0p50 d_sub_0p50 gsub 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5

.control
set num_threads=1

* operating point at Vds = 50 mV and at Vds = vdd
op
foreach l 0p15 0p18 0p25 0p35 0p50
  let ron_w_$l = 0.05 / i(vm_on_$l) * w
  let ioff_pa_$l = i(vm_off_$l) / w * 1e12
  print ron_w_$l ioff_pa_$l
end

* second estimate of Ron from a 0 to 100 mV sweep, least-squares slope of
* Vds over Id for the points from 0 to 50 mV (indices 0 to 10)
dc von 0 0.1 0.005
let vds = v(don)[0,10]
foreach l 0p15 0p18 0p25 0p35 0p50
  let id = i(vm_on_$l)[0,10]
  let slope = (mean(vds * id) - mean(vds) * mean(id)) / (mean(id * id) - mean(id) ^ 2)
  let ron_w_fit_$l = slope * w
  print ron_w_fit_$l
end

* second estimate of Ioff, log10(Id) fitted by least squares against Vgs from
* 50 to 250 mV and extrapolated to Vgs = 0, so the Vgs = 0 point is never used
dc vsub 0.05 0.25 0.005
let vgs = v(gsub)
foreach l 0p15 0p18 0p25 0p35 0p50
  let decades = log10(i(vm_sub_$l) / w * 1e12)
  let slope = (mean(vgs * decades) - mean(vgs) * mean(decades)) / (mean(vgs * vgs) - mean(vgs) ^ 2)
  let ioff_pa_fit_$l = 10 ^ (mean(decades) - slope * mean(vgs))
  print ioff_pa_fit_$l
end
.endc

.end
