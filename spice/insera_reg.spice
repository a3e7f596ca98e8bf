* Insera regulator: bias, soft start, error amplifier, compensation, buffer, pass device and divider.
* DRV and PGATE are joined one level up, so the loop bench can break every loop there.

.subckt insera_reg VIN VSS VOUT VREF DRV PGATE PGT ICMP BIAS_EN BOOST RANGE_HI GATE_EN
+ SEG0 SEG1 SEG2 SEG3 SEG4 PRELOAD PGH
xbias VIN VSS BIAS_EN RANGE_HI BOOST ISNS ITAIL ISINK IFOL ICMP VCASN VCASP insera_bias
xss VIN VSS VREF GATE_EN REF insera_ss
xea VIN VSS FB REF EAOUT CX ITAIL ISINK VCASN VCASP insera_ea
xcc VOUT CX insera_cc
xbuf VIN VSS EAOUT DRV IFOL GATE_EN RANGE_HI insera_buf
xpass VIN VSS PGATE VOUT ISNS GATE_EN SEG0 SEG1 SEG2 SEG3 SEG4 PRELOAD insera_pass
xdiv VOUT FB PGT PGH VSS BIAS_EN insera_div
.ends insera_reg
