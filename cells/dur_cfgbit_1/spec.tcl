# Q follows D while the pulses are high and holds when they fall. Written
# for the agreeing case with one pulse on all three pins, where the copies
# hold the same value. RB drives Q while RE is high and floats otherwise.
dict set spec function {Q = (PA & PB & PC & D) | (!PA & !PB & !PC & Q); RB = RE ? Q : Z}
dict set spec inputs {D PA PB PC NRM RE}
dict set spec outputs {Q RB}
dict set spec state {a_s a_sb b_s b_sb c_s c_sb}

# LOAD AND SLEW
# The pulses come from dur_pgen_2 and stay short, as for dur_plat_1.
dict set spec load_ff 10
dict set spec slew_ps 50

# BOUNDS (tt, after extraction)
dict set spec bounds {delay_ps 350 energy_fj 120 area_um2 110}

# SEARCH GRID
# The latch copies keep the values chosen for dur_plat_1. The voter rows
# stop short of the pads on either side of the channel, which sets the
# largest voter widths.
dict set spec grid {
    wn {0.74}
    wp {1.12}
    wni {0.50}
    wpi {0.75}
    wk {0.30}
    lk {0.13}
    wno {0.74}
    wpo {1.12}
    wnv {0.42 0.52}
    wpv {0.50 0.60}
    wnq {0.52}
    wpq {0.60 0.80}
    wnr {0.42 0.52}
    wpr {0.50 0.60}
}

# ARCS
# Each arc drives all three pulses together with NRM low, and RB is read
# with RE high.
dict set spec arcs {
    {D Q rise {PA 1 PB 1 PC 1 NRM 0 RE 1}}
    {D Q fall {PA 1 PB 1 PC 1 NRM 0 RE 1}}
    {PA Q rise {D 1 PB 1 PC 1 NRM 0 RE 1}}
    {PA Q fall {D 0 PB 1 PC 1 NRM 0 RE 1}}
    {RE RB rise {D 1 PA 0 PB 0 PC 0 NRM 0}}
    {RE RB fall {D 0 PA 0 PB 0 PC 0 NRM 0}}
}

# CONSTRAINTS
dict set spec constraints {
    {D PA fall setup}
    {D PA fall hold}
}

# CHOICE
dict set spec choice {delay_ps * energy_fj * area_um2}
dict set spec evaluations 12
dict set spec seed 1
