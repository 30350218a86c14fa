* width_high of 281.1 ps at every slew, so the pulse train starts near 253 ps, far above the threshold
.control
compose width_slews values 18.6e-12 516.4e-12 1263e-12
compose width_tt values 281.1e-12 281.1e-12 281.1e-12
compose width_at_tt values 1.2 25
compose width_ss values 281.1e-12 281.1e-12 281.1e-12
compose width_at_ss values 1.08 125
.endc
