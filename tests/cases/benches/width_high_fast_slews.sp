* width_high measured only at slews up to 100 ps, below the generated edges
.control
compose width_slews values 18.6e-12 50e-12 100e-12
compose width_tt values 80.0e-12 90e-12 100e-12
compose width_at_tt values 1.2 25
compose width_ss values 125.6e-12 140e-12 160e-12
compose width_at_ss values 1.08 125
.endc
