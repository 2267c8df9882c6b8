* kasadcdriver: fully differential ADC driver, top level

.subckt kasadcdriver inp inn outp outn vocm ibias pd gain1 vdd vss
* aop and aon join the loaded outputs here, not inside the drawn core
Xcore inp inn outp outn outp outn vocm gain1 vbn vcn vbp vcp pdo pdbo vdd vss fda_core
Xbias ibias pd vbn vcn vbp vcp pdo pdbo vdd vss bias_pd
.ends kasadcdriver
