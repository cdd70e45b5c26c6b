* ind.sp   Tank inductor model, differential L and Q
.include ../../spice/veslo_ind.spice

Vct   ct   0      0
Vp    tp   0      dc 0 ac 0.5
Vn    tn   0      dc 0 ac -0.5
Xind  tp   tn     ct     veslo_ind

.control
ac lin 11 2.2g 2.7g
let ydiff = -i(vp)/(v(tp)-v(tn))
let zdiff = 1/ydiff
let ldiff = imag(zdiff)/(2*pi*frequency)
let qind  = imag(zdiff)/real(zdiff)
let rpar  = 1/real(ydiff)
print frequency ldiff qind rpar
.endc
.end
