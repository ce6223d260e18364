RC step response for the raw file reader tests
* 1 k and 1 nF give tau = 1 us. The capacitor starts discharged (uic), so
* v(out) = 1 - exp(-t/tau) and i(v1) = -1 mA exp(-t/tau) from t = 0.
V1 in 0 DC 1 AC 1
R1 in out 1k
C1 out 0 1n ic=0

.control
tran 10n 5u uic
set filetype=binary
write rc_step_binary.raw
set filetype=ascii
write rc_step_ascii.raw

op
set filetype=binary
write rc_step_op.raw

ac dec 5 1k 1meg
write rc_step_ac.raw
.endc

.end
