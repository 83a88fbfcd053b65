.subckt core vdd vss iin v0 iout icopy vref vbp vbn vcasc input_off copy_on
xcompressor vdd vss iin v0 vref vbp vcasc input_off compressor
xlossy vdd vss v0 v1 v2 vref vbp vbn vcasc integ_lossy
xlossless vdd vss v1 v2 vref vbp vcasc vbn integ_lossless
xexpander vdd vss v1 vref iout icopy vbp vcasc copy_on expander
.ends core
