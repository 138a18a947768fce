res_high_po unit in .noise against the 4kT/R of its own resistance

* the unit alone on a current source, so v(out) carries all of its noise
Itest 0 out dc 1u ac 1
XRU out 0 0 sky130_fd_pr__res_high_po w=0.69 l=10.0 ; about 5 kohm with its heads

* the run's temperature as a voltage, for kT in the control block
Bkelvin kelvin 0 v = temper + 273.15
Rkelvin kelvin 0 1meg

.control
op
let unit_ohms = v(out) / 1u
let kelvin = v(kelvin)
let thermal = sqrt(4 * 1.380649e-23 * kelvin * unit_ohms)
echo "unit_ohms = $&unit_ohms"
echo "kelvin = $&kelvin"

* near the tone, though the unit showed no 1/f noise at 10 Hz with this current either
noise v(out) itest lin 3 249k 251k
setplot noise1
let density = mean(onoise_spectrum)
let noise_ratio = density / op1.thermal
let density_nv = density * 1e9
let thermal_nv = op1.thermal * 1e9
echo "noise_density_nv = $&density_nv"
echo "thermal_nv = $&thermal_nv"
echo "noise_ratio = $&noise_ratio"
.endc
.end
