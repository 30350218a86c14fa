* width_high for corners at other temperatures than the runs
.control
compose width_slews values 18.6e-12 516.4e-12 1263e-12
compose width_tt values 80.0e-12 219.5e-12 319.3e-12
compose width_at_tt values 1.2 27
compose width_ss values 125.6e-12 313.5e-12 463.3e-12
compose width_at_ss values 1.08 150
.endc
