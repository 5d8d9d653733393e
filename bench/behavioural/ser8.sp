* ser8 (behavioural stand-in): see common.sp for what the stand-ins are
* ser8: a UI clock from both edges of ck_tx drives a 3-bit counter; ck200_tx is its top bit;
* txd is retimed on ck200_tx rising and loaded into an 8-bit shift register four UI later
* (count 7 -> 0), which sends txd0 first.
.subckt ser8 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx ser_en rst d_tx d_tx_b ck200_tx ckw vdd vss
abr [txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx ser_en rst] [t0 t1 t2 t3 t4 t5 t6 t7 ck en r] bh_adc
ap one bh_one
adl ck ckd bh_dl100
ax [ck ckd] cku bh_xor
ab0 one cku null r b0 b0b bh_tff
ab1 one b0b null r b1 b1b bh_tff
ab2 one b1b null r b2 b2b bh_tff
ab3 one b2b null r b3 b3b bh_tff
ald [b0 b1 b2] ld bh_and
aq0 t0 b2 null r q0 nq0 bh_dff
aq1 t1 b2 null r q1 nq1 bh_dff
aq2 t2 b2 null r q2 nq2 bh_dff
aq3 t3 b2 null r q3 nq3 bh_dff
aq4 t4 b2 null r q4 nq4 bh_dff
aq5 t5 b2 null r q5 nq5 bh_dff
aq6 t6 b2 null r q6 nq6 bh_dff
aq7 t7 b2 null r q7 nq7 bh_dff
az zero bh_zero
xm0 s1 q0 ld m0 bh_mux2
xm1 s2 q1 ld m1 bh_mux2
xm2 s3 q2 ld m2 bh_mux2
xm3 s4 q3 ld m3 bh_mux2
xm4 s5 q4 ld m4 bh_mux2
xm5 s6 q5 ld m5 bh_mux2
xm6 s7 q6 ld m6 bh_mux2
xm7 zero q7 ld m7 bh_mux2
as0 m0 cku null r s0 ns0 bh_dff
as1 m1 cku null r s1 ns1 bh_dff
as2 m2 cku null r s2 ns2 bh_dff
as3 m3 cku null r s3 ns3 bh_dff
as4 m4 cku null r s4 ns4 bh_dff
as5 m5 cku null r s5 ns5 bh_dff
as6 m6 cku null r s6 ns6 bh_dff
as7 m7 cku null r s7 ns7 bh_dff
ae [s0 en] d bh_and
adb d db bh_inv
aout [d db b2 b3] [d_tx d_tx_b ck200_tx ckw] bh_dac
.model bh_dl100 d_buffer(rise_delay=100p fall_delay=100p)
.model bh_xor d_xor(rise_delay=2p fall_delay=2p)
.model bh_zero d_pulldown
.ends ser8
