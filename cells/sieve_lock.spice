.subckt sieve_lock vdd vss iin iout iref code0 code1 code2 code3 code4 code5 step0 step1 step2 step3 step4 step5 step6 step7 sample_r sample_f strobe cal_en dec
xdac vdd vss iref code0 code1 code2 code3 code4 code5 vbp dac
xbias vdd vss vbp vref vbn vcasc itone bias
xcore vdd vss iin v0 iout icopy vref vbp vbn vcasc cal_en cal_en core
xtone vdd vss itone step0 step1 step2 step3 step4 step5 step6 step7 cal_en v0 tone
xreadout vdd vss icopy vr vf sample_r sample_f cal_en vbp readout
xlatch vdd vss vr vf strobe dec latch
.ends sieve_lock
