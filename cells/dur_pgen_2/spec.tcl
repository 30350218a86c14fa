# P is CK gated by d3, the inverse of CK after the delay chain
dict set spec function {P = CK & d3}
dict set spec inputs {CK}
dict set spec outputs {P}
dict set spec state {}

# LOAD AND SLEW
# 16 dur_plat_1 P pins of 3.6 fF each, and 50 fF of wire
dict set spec load_ff 108
dict set spec slew_ps 100

# PULSE
# Width at 50% at the far end of the wire, which has 200 ohm ahead of the
# latches, at tt. The lower end is set by the pulse_peak row. A frame of ones
# written into 16 dur_cfgbit_1 loads P the most, and a drive-2 output then
# reaches 90% of vdd only on pulses wider than about 450 ps (87.4% at 431 ps).
dict set spec pulse {width_ps {400 500} wire_ohm 200}

# BOUNDS (tt, after extraction)
dict set spec bounds {delay_ps 300 energy_fj 50 area_um2 28}

# SEARCH GRID
dict set spec grid {
    wc {0.30}
    ld {0.95 1.05 1.15}
    wna {0.40 0.50}
    wpa {0.56 0.75}
    wno {0.74}
    wpo {1.12}
}

# ARCS
dict set spec arcs {
    {CK P rise {}}
}

# CHOICE
dict set spec choice {energy_fj * area_um2}
dict set spec evaluations 8
dict set spec seed 1
