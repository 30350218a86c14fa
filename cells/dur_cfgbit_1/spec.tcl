# Q follows D while the pulses are high and holds when they fall
# Each copy is a pulse latch on its own pulse. Q is their majority, or copy A
# alone while NRM is high, and RB drives Q while RE is high and floats
# otherwise.
dict set spec function {
    copy_a = (PA & D) | (!PA & copy_a)
    copy_b = (PB & D) | (!PB & copy_b)
    copy_c = (PC & D) | (!PC & copy_c)
    Q = (NRM & copy_a) | (!NRM & ((copy_a & copy_b) | (copy_a & copy_c) | (copy_b & copy_c)))
    RB = RE ? Q : Z
}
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
# largest voter widths. The first RE inverter has a wide pMOS to put its
# threshold near half the supply.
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
    wne {0.30}
    wpe {0.80}
    wne2 {0.30}
    wpe2 {0.60}
}

# ARCS
# The skewed clocks raise PA, then PB while PA is still high, then PC. With
# NRM low, Q moves on PB, the second copy to take D, or on PC where copy A
# missed the write. One pulse alone moves Q only while NRM is high.
# NRM moves Q where one copy differs from the other two: copy A written
# alone, or copies B and C open with A closed. RB switches with Q while RE
# is high, so most arcs read both. A write by PA alone is read on Q with RE
# low, as the non-redundant mode writes, because the readback stage loads
# the voter more while RE is high.
dict set spec arcs {
    {D {Q RB} rise {PA 1 PB 1 PC 1 NRM 0 RE 1}}
    {D {Q RB} fall {PA 1 PB 1 PC 1 NRM 0 RE 1}}
    {PB {Q RB} rise {D 1 PA 1 PC 0 NRM 0 RE 1}}
    {PB {Q RB} fall {D 0 PA 1 PC 0 NRM 0 RE 1}}
    {PC {Q RB} rise {D 1 PA 0 PB 1 NRM 0 RE 1}}
    {PC {Q RB} fall {D 0 PA 0 PB 1 NRM 0 RE 1}}
    {PA Q rise {D 1 PB 0 PC 0 NRM 1 RE 0}}
    {PA Q fall {D 0 PB 0 PC 0 NRM 1 RE 0}}
    {PA RB rise {D 1 PB 0 PC 0 NRM 1 RE 1}}
    {PA RB fall {D 0 PB 0 PC 0 NRM 1 RE 1}}
    {NRM {Q RB} rise {D 1 PA 1 PB 0 PC 0 RE 1}}
    {NRM {Q RB} fall {D 0 PA 1 PB 0 PC 0 RE 1}}
    {NRM {Q RB} rise {D 1 PA 0 PB 1 PC 1 RE 1}}
    {NRM {Q RB} fall {D 0 PA 0 PB 1 PC 1 RE 1}}
    {RE RB rise {D 1 PA 0 PB 0 PC 0 NRM 0}}
    {RE RB fall {D 0 PA 0 PB 0 PC 0 NRM 0}}
}

# CONSTRAINTS
# Setup, hold and pulse width on PA, PB and PC come from the cfgbit_timing
# testbench, since one pulse alone does not move Q.

# CHOICE
dict set spec choice {delay_ps * energy_fj * area_um2}
dict set spec evaluations 12
dict set spec seed 1
