* lf bench: the loop filter's R, C1 and R C1 from one AC point
* vc driven with 1 V of AC: vz = 1 / (1 + s R C1), and the real part of the current is that of the
* R C1 branch alone, (1 - vz) / R, since C2 and the vc wire take only imaginary current.
vvc vc 0 dc 0.9 ac 1
xlf vc 0 lf
.control
* 1 MHz, near the zero (0.5 to 0.8 MHz at the four corners), where both parts are large
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let vz = v(xlf.vz)
let iin = -i(vvc)
let rc1_us = imag(1/vz)/w*1e6
let r_kohm = real(1 - vz)/real(iin)/1e3
let c1_pf = rc1_us/r_kohm*1e3
echo "rc1_us = $&rc1_us"
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
.endc
.end
