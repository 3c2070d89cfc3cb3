* input_pair extracted, differential step
.include kit.spice
.include input_pair.spice
vdd vdd 0 {vdd}
itail vdd tail 25.5u
vinp inp 0 pulse(1.18 1.22 1u 10n 10n 1u 2u)
vinn inn 0 pulse(1.22 1.18 1u 10n 10n 1u 2u)
rp outp 0 40k
rn outn 0 40k
cp outp 0 50f
cn outn 0 50f
x1 outn outp inp inn tail vdd input_pair
.tran 1n 4u
.meas tran outp_0900 find v(outp) at=0.9u
.meas tran outp_1005 find v(outp) at=1.005u
.meas tran outp_1020 find v(outp) at=1.02u
.meas tran outp_1500 find v(outp) at=1.5u
.meas tran outp_2015 find v(outp) at=2.015u
.meas tran outp_3500 find v(outp) at=3.5u
.meas tran outn_0900 find v(outn) at=0.9u
.meas tran outn_1005 find v(outn) at=1.005u
.meas tran outn_1020 find v(outn) at=1.02u
.meas tran outn_1500 find v(outn) at=1.5u
.meas tran outn_2015 find v(outn) at=2.015u
.meas tran outn_3500 find v(outn) at=3.5u
.meas tran tail_1010 find v(tail) at=1.01u
.meas tran tail_1500 find v(tail) at=1.5u
.end
