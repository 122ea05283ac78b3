# detail_place.tcl sources the platform's setRC.tcl whatever LAYER_PARASITICS_FILE
# says, so this one only reads the file that the variable names
source $::env(LAYER_PARASITICS_FILE)
