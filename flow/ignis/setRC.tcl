# same metal stack as the kit's sky130hs cells
source $::env(FLOW_HOME)/platforms/sky130hs/setRC.tcl
