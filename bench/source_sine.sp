* SINE OR DC INPUT THROUGH 10 KOHM PER LEG
Vinp inp_source 0 DC {vdd/2+vin_dc/2} SIN({vdd/2+vin_dc/2} {vin_amp/2} {fin})
Vinn inn_source 0 DC {vdd/2-vin_dc/2} SIN({vdd/2-vin_dc/2} {-vin_amp/2} {fin})
Rsourcep inp_source inp 10k
Rsourcen inn_source inn 10k

