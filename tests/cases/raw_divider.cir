divider ramp for the raw file reader
* v(half) is exactly half of v(in), and the source delivers v(in) / 2 kohm
Vin in 0 PWL(0 0 1n 1 2n 0.5)
R1 in half 1k
R2 half 0 1k
Vbias bias 0 0.75
Rbias bias 0 1.5k
.op
.tran 10p 2n
.end
