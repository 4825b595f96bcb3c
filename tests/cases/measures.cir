Measure file written in both orders
* the gain and noise entries of three corners, printed forward and backward
r1 a 0 1k
v1 a 0 dc 1

.control
set num_threads=1
op
let gain_tt_27 = 12.5
let gain_ss_m40 = 11.2
let gain_ff_105 = 13.1
let nf_tt_27 = 4.8
let nf_ss_m40 = 4.1
let nf_ff_105 = 5.3
print gain_tt_27 gain_ss_m40 gain_ff_105 nf_tt_27 nf_ss_m40 nf_ff_105 > forward.txt
print nf_ff_105 nf_ss_m40 nf_tt_27 gain_ff_105 gain_ss_m40 gain_tt_27 > backward.txt
.endc
.end
