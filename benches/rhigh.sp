* one set-resistor unit (rhigh w 1u l 81.07u): value at the corner and its thermal noise
vs top 0 dc 0.6 ac 1
xunit top bottom 0 rhigh w=1u l=81.07u b=0
vm bottom 0 0
hsense sense 0 vm 1

* an ideal resistor of the unit's value, as the 4kT/R reference
vr ref_top 0 dc 0 ac 1
rideal ref_top ref_bottom 120k
vmr ref_bottom 0 0
hideal ideal 0 vmr 1



* ngspice has no noise analysis under KLU, which the project's options select
.option sparse
.control
set num_threads=1
op
let unit_kohm = 0.6/i(vm)/1000
echo "unit_kohm = $&unit_kohm"
let unit_ohm = unit_kohm*1000
alter rideal = unit_ohm

* with no bias the unit must make exactly 4kT/R; with bias its flicker noise adds
alter vs dc = 0
noise v(sense) vs lin 2 100k 200k
setplot noise1
let unit_noise = onoise_spectrum[0]
noise v(ideal) vr lin 2 100k 200k
setplot noise3
let noise_to_thermal = noise1.unit_noise/onoise_spectrum[0]
echo "noise_to_thermal = $&noise_to_thermal"
.endc
.end
