step with a held level, for the transient deck check
vsupply vdd 0 1.8
rlevel vdd level 1meg
cquiet level 0 1u
vinput in level pulse(0 20m 2m 10u 10u 20m 40m)
rload in 0 1meg
.control
tran 10u 42m 0 10u
.endc
.end
