* SINE OR DC INPUT THROUGH 10 KOHM PER LEG
.param phase_deg=0
Vinp inp_source 0 DC {vdd/2+vin_dc/2} SIN({vdd/2+vin_dc/2} {vin_amp/2} {fin} 0 0 {phase_deg})
Vinn inn_source 0 DC {vdd/2-vin_dc/2} SIN({vdd/2-vin_dc/2} {-vin_amp/2} {fin} 0 0 {phase_deg})
Rsourcep inp_source inp 10k
Rsourcen inn_source inn 10k
