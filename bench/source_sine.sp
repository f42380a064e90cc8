* SINE OR DC INPUT THROUGH 10 KOHM PER LEG
* The common mode follows the supply ramp, and the signal starts when rst_n
* rises. Recovery from a reset with an input applied is the reset_recovery bench.
.param phase_deg=0
Binp inp_source 0 V = {vdd/2}*min(time/1u, 1) + u(time-{reset_cycles*ts})*({vin_dc/2} + {vin_amp/2}*sin(2*pi*{fin}*time + {phase_deg}*pi/180))
Binn inn_source 0 V = {vdd/2}*min(time/1u, 1) - u(time-{reset_cycles*ts})*({vin_dc/2} + {vin_amp/2}*sin(2*pi*{fin}*time + {phase_deg}*pi/180))
Rsourcep inp_source inp 10k
Rsourcen inn_source inn 10k
