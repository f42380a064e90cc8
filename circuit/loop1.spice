.subckt loop1 vdd vss inp inn u1p u1n a_hi a_lo b_hi b_lo vcm bias vbp vbn
.include opamp1.spice
.include dac_cell.spice

* INPUT RESISTORS
XRinp inp sp vss rppd w=0.5u l=177u $ 90k, 100k with the source
XRinn inn sn vss rppd w=0.5u l=177u

* INTEGRATOR
XC1p sp u1n cap_cmim w=71.2u l=71.2u $ 7.6 pF, k1 = 2 Iu Ts / C1 = 0.2 V
XC1n sn u1p cap_cmim w=71.2u l=71.2u
Xop vdd vss sp sn u1p u1n vcm bias opamp1
cwsp sp vss 20f
cwsn sn vss 20f
cwu1p u1p vss 20f
cwu1n u1n vss 20f

* FEEDBACK DAC
XA vdd vss a_hi a_lo sp sn vcm vbp vbn dac_cell
XB vdd vss b_hi b_lo sp sn vcm vbp vbn dac_cell
.ends loop1
