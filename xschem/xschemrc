# The kit's settings, then our own
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# ngspice's @device[param] syntax ends a device name at the first bracket, so
# members of an instance array are written as XMf_1_ rather than XMf[1]
set bus_replacement_char {__}
