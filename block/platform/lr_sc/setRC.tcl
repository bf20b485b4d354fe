# Wire and via resistance and capacitance of the kit's layers, as the sky130hd platform gives them
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
