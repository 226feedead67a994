first-order rising and second-order falling steps
* rc: 0.5 V to 5 V at 200n, tau 100n 200n 150n 120n
vrise in 0 pulse(0.5 5 200n 1n 1n 1 2)
r1 in out1 1k
c1 out1 0 100p
r2 in out2 1k
c2 out2 0 200p
r3 in out3 1k
c3 out3 0 150p
r4 in out4 1k
c4 out4 0 120p

* rlc: 5 V to 0.5 V at 200n, wn 31.62 Mrad/s, zeta 0.3 and 0.5
vfall fin 0 pulse(5 0.5 200n 1n 1n 1 2)
r5 fin m5 18.97367
l5 m5 out5 1u
c5 out5 0 1n
r6 fin m6 31.62278
l6 m6 out6 1u
c6 out6 0 1n

.control
set num_threads=1
tran 10n 2.2u 0 10n
wrdata rc_rise_tran.txt v(out1) v(out2) v(out3) v(out4)
tran 4n 1.7u 0 4n
wrdata rlc_fall_tran.txt v(out5) v(out6)
.endc
.end
