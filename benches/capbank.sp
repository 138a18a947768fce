trim bank branch time constants, each bit against the bank with every bit off
VHI hi 0 {vdd}
VLO lo 0 0
VA a 0 dc 0.8 ac 1
VB0 b0 0 0.8
XB0 0 a b0 lo lo lo lo lo lo lo lo lo capbank
VB1 b1 0 0.8
XB1 0 a b1 hi lo lo lo lo lo lo lo lo capbank
VB2 b2 0 0.8
XB2 0 a b2 lo hi lo lo lo lo lo lo lo capbank
VB3 b3 0 0.8
XB3 0 a b3 lo lo hi lo lo lo lo lo lo capbank
VB4 b4 0 0.8
XB4 0 a b4 lo lo lo hi lo lo lo lo lo capbank
VB5 b5 0 0.8
XB5 0 a b5 lo lo lo lo hi lo lo lo lo capbank
VB6 b6 0 0.8
XB6 0 a b6 lo lo lo lo lo hi lo lo lo capbank
VB7 b7 0 0.8
XB7 0 a b7 lo lo lo lo lo lo hi lo lo capbank
VB8 b8 0 0.8
XB8 0 a b8 lo lo lo lo lo lo lo hi lo capbank
VB9 b9 0 0.8
XB9 0 a b9 lo lo lo lo lo lo lo lo hi capbank

.control
ac lin 1 10meg 10meg
let off = i(vb0)
let z = 1 / (i(vb1) - off)
let c0 = -1 / (2 * pi * 10e6 * imag(z))
let tau0 = 1e9 * real(z) * c0
echo "capbank_tau_ns = $&tau0"
let z = 1 / (i(vb2) - off)
let c1 = -1 / (2 * pi * 10e6 * imag(z))
let tau1 = 1e9 * real(z) * c1
echo "capbank_tau_ns = $&tau1"
let z = 1 / (i(vb3) - off)
let c2 = -1 / (2 * pi * 10e6 * imag(z))
let tau2 = 1e9 * real(z) * c2
echo "capbank_tau_ns = $&tau2"
let z = 1 / (i(vb4) - off)
let c3 = -1 / (2 * pi * 10e6 * imag(z))
let tau3 = 1e9 * real(z) * c3
echo "capbank_tau_ns = $&tau3"
let z = 1 / (i(vb5) - off)
let c4 = -1 / (2 * pi * 10e6 * imag(z))
let tau4 = 1e9 * real(z) * c4
echo "capbank_tau_ns = $&tau4"
let z = 1 / (i(vb6) - off)
let c5 = -1 / (2 * pi * 10e6 * imag(z))
let tau5 = 1e9 * real(z) * c5
echo "capbank_tau_ns = $&tau5"
let z = 1 / (i(vb7) - off)
let c6 = -1 / (2 * pi * 10e6 * imag(z))
let tau6 = 1e9 * real(z) * c6
echo "capbank_tau_ns = $&tau6"
let z = 1 / (i(vb8) - off)
let c7 = -1 / (2 * pi * 10e6 * imag(z))
let tau7 = 1e9 * real(z) * c7
echo "capbank_tau_ns = $&tau7"
let z = 1 / (i(vb9) - off)
let c8 = -1 / (2 * pi * 10e6 * imag(z))
let tau8 = 1e9 * real(z) * c8
echo "capbank_tau_ns = $&tau8"
let lsb = 1e15 * c0
echo "capbank_lsb_ff = $&lsb"
.endc
.end
