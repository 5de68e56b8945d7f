Alyto buffer and divider driven above the band, through the tank's impedance
.param ftest=3.4e9 amp=1.0 rtank=1k tstop=40n

* The test frequency is 1.2 times the highest code-0 frequency found at any corner or crossing
* (2.784 GHz, ss at -40 C and 1.62 V with the passives low, extracted core, make crossings), rounded
* up. The drive is 1 V differential peak, below the least code-0 amplitude found there (1.089 V, ff
* at 85 C and 1.62 V).

* SUPPLIES AND CONTROLS
VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}
* The divider starts from its power-down reset, as in the macro, and is released at 2 ns; its own
* release delay holds it for about 10 ns more.
VPD pdsrc 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
RPD pdsrc pd 50
VPDB pdbsrc 0 PWL(0 0 2n 0 2.1n {vdd})
RPDB pdbsrc pdb 50

* TANK DRIVE
* Antiphase about VDD, as the spirals' centre tap holds the tank, behind the tank's parallel
* resistance per side at code 0.
VSP tpsrc 0 SIN({vdd} {amp/2} {ftest} 0 0 0)
VSN tnsrc 0 SIN({vdd} {amp/2} {ftest} 0 0 180)
RSP tpsrc tp {rtank}
RSN tnsrc tn {rtank}

* BUFFER, DIVIDER AND LOADS
XBUF tp tn pd pdb ckp ckn vdd 0 alyto_buffer
XDIV ckp ckn pd divi divq act vdd 0 alyto_div2
XLDP ckp 0 0 vload vload ldp sky130_fd_sc_hd__inv_1
XLDN ckn 0 0 vload vload ldn sky130_fd_sc_hd__inv_1
XLDI divi 0 0 vload vload ldi sky130_fd_sc_hd__inv_1
XLDQ divq 0 0 vload vload ldq sky130_fd_sc_hd__inv_1
XLDA act 0 0 vload vload lda sky130_fd_sc_hd__inv_1
CLDP ckp 0 10f
CLDN ckn 0 10f
CLDI divi 0 10f
CLDQ divq 0 10f
CLDA act 0 10f

.save v(ckp) v(ckn) v(divi) v(divq) v(act) v(xdiv.pdd) i(vdd)
.tran 1p {tstop} 0 2p

* DIVIDE RATIO
* Forty clock periods against twenty divided ones, counted from 20 ns, once the divider is free.
.meas tran tck1 when v(ckp)={vdd/2} rise=1 td=20n
.meas tran tck2 when v(ckp)={vdd/2} rise=41 td=20n
.meas tran tdi1 when v(divi)={vdd/2} rise=1 td=20n
.meas tran tdi2 when v(divi)={vdd/2} rise=21 td=20n
.meas tran tdq1 when v(divq)={vdd/2} rise=1 td=20n
.meas tran div_ratio param='(tdi2-tdi1)/20/((tck2-tck1)/40)'
.meas tran fdiv_ghz param='20/(tdi2-tdi1)/1e9'
.meas tran iq_turns param='(tdq1-tdi1)*20/(tdi2-tdi1)'
.meas tran iq_deg param='360*(iq_turns-floor(iq_turns))'

* RELEASE DELAY
* From PD's fall (2.05 ns) to the divider's own release.
.meas tran tfree when v(xdiv.pdd)={vdd/2} fall=1
.meas tran release_ns param='(tfree-2.05e-9)*1e9'

* SUPPLY
.meas tran idd_avg avg i(vdd) from=20n to={tstop}
.meas tran power_mw param='-idd_avg*vdd*1e3'
.end
