* level-1 stand-ins for the kit's devices, for the characteriser's tests only
* sections tt and ss, as in the kit's combined library; widths and lengths in um

.lib tt
.param speed=1
.include devices.spice
.endl tt

.lib ss
.param speed=0.7
.include devices.spice
.endl ss
