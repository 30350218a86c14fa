* width_high with the tt lines left out
.control
compose width_slews values 18.6e-12 516.4e-12 1263e-12
compose width_ss values 125.6e-12 313.5e-12 463.3e-12
compose width_at_ss values 1.08 125
.endc
