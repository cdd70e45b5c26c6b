* ---------------------------------------------------------------------------
* resistor_noise.sp   Thermal noise of the kit resistors and the coil
* ---------------------------------------------------------------------------
* Each resistor is fed 1 uA so that its resistance can be read from the
* operating point, and its output noise is taken at 1 MHz. The coil's noise
* is taken at f0 across its two ends.

Irb     0       rb      dc 1u ac 1
XRb     rb      0       0       rppd w=1u l=19u b=0             ; as Rb
Irs     0       rs      dc 1u ac 1
XRs     rs      0       0       rsil w=1.66u l=56u b=0          ; one unit of Rs

Xcoil   coil_p  coil_n  coil_ct veslo_ind
Vct     coil_ct 0       0
Icoil   coil_n  coil_p  dc 0 ac 1

.options sparse

.control
op
wrdata resistor_dc.txt v(rb) v(rs)
noise v(rb) irb lin 1 1meg 1meg
wrdata rppd_noise.txt onoise_spectrum
noise v(rs) irs lin 1 1meg 1meg
wrdata rsil_noise.txt onoise_spectrum
ac lin 1 $&f_carrier $&f_carrier
wrdata coil_ac.txt real(v(coil_p) - v(coil_n))
noise v(coil_p, coil_n) icoil lin 1 $&f_carrier $&f_carrier
wrdata coil_noise.txt onoise_spectrum
.endc
