PukLogDetect gate capacitance of one unit in three device forms

* Twelve fingers of 1.45 um x 0.13 um at V_GS = V_DS = 0.6 V, read at 1 GHz
vdd vdd 0 0.6

* one device with twelve fingers
vgate_ng gate_ng 0 dc 0.6 ac 1
xng vdd gate_ng 0 0 sg13_lv_nmos w=17.4u l=0.13u ng=12 ad=3.306p as=3.306p pd=21.96u ps=21.96u

* one finger with twelve copies
vgate_m gate_m 0 dc 0.6 ac 1
xm vdd gate_m 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 m=12 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u

* twelve single fingers
vgate_single gate_single 0 dc 0.6 ac 1
xs1 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs2 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs3 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs4 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs5 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs6 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs7 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs8 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs9 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs10 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs11 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u
xs12 vdd gate_single 0 0 sg13_lv_nmos w=1.45u l=0.13u ng=1 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u

.control
set num_threads=1
ac lin 1 1g 1g

* gate capacitance of each form in fF
let cgg_ng_ff = -imag(i(vgate_ng)) / (2 * pi * 1e9) * 1e15
let cgg_m_ff = -imag(i(vgate_m)) / (2 * pi * 1e9) * 1e15
let cgg_single_ff = -imag(i(vgate_single)) / (2 * pi * 1e9) * 1e15
print cgg_ng_ff cgg_m_ff cgg_single_ff
.endc
.end
