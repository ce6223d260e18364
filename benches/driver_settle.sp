runsar driver settling: every plate stepped up and down by the code

* supplies
Vvdda  vdda_src 0 {vdd}
Rvdda  vdda_src vdda 1
Vvref  vref_src 0 {vref}
Rvref  vref_src vref 1
Vvss   vss 0 0

* drive and code, 50 ps edges through 50 ohm
* DRIVE is high from 1 ns on. The code goes from 0x00 to 0xFF at 4 ns and
* back at 14 ns, so every bit plate steps once each way.
Vdrive drive_src 0 pwl(0 0 1n 0 1.05n {vdd})
Rdrive drive_src drive 50
Vcode  code_src 0 pwl(0 0 3.975n 0 4.025n {vdd} 13.975n {vdd} 14.025n 0)
Rdac7  code_src dac7 50
Rdac6  code_src dac6 50
Rdac5  code_src dac5 50
Rdac4  code_src dac4 50
Rdac3  code_src dac3 50
Rdac2  code_src dac2 50
Rdac1  code_src dac1 50
Rdac0  code_src dac0 50

* drivers
Xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 drive
+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd
+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd vref vdda vss runsar_driver

* plate loads on a top plate held at 0.7 V
* One capacitor of each plate's whole area (units of 1.5 um x 1.5 um).
Vtop   top 0 0.7
XCp7 top botp7 cap_cmim w=16.97u l=16.97u   ; 128 units
XCp6 top botp6 cap_cmim w=12u l=12u         ; 64 units
XCp5 top botp5 cap_cmim w=8.485u l=8.485u   ; 32 units
XCp4 top botp4 cap_cmim w=6u l=6u           ; 16 units
XCp3 top botp3 cap_cmim w=4.245u l=4.245u   ; 8 units
XCp2 top botp2 cap_cmim w=3u l=3u           ; 4 units
XCp1 top botp1 cap_cmim w=2.12u l=2.12u     ; 2 units
XCp0 top botp0 cap_cmim w=1.5u l=1.5u       ; 1 unit
XCpd top botpd cap_cmim w=1.5u l=1.5u       ; 1 unit
XCn7 top botn7 cap_cmim w=16.97u l=16.97u
XCn6 top botn6 cap_cmim w=12u l=12u
XCn5 top botn5 cap_cmim w=8.485u l=8.485u
XCn4 top botn4 cap_cmim w=6u l=6u
XCn3 top botn3 cap_cmim w=4.245u l=4.245u
XCn2 top botn2 cap_cmim w=3u l=3u
XCn1 top botn1 cap_cmim w=2.12u l=2.12u
XCn0 top botn0 cap_cmim w=1.5u l=1.5u
XCnd top botnd cap_cmim w=1.5u l=1.5u

* analysis
.control
set num_threads=1
save time v(code_src) v(vref) v(botp7) v(botp6) v(botp5) v(botp4) v(botp3) v(botp2) v(botp1) v(botp0) v(botpd)
+ v(botn7) v(botn6) v(botn5) v(botn4) v(botn3) v(botn2) v(botn1) v(botn0) v(botnd)
tran 2p 24n 0 10p
write driver_settle.raw
rusage time
.endc

.end
