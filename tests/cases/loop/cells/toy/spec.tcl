# A toy cell for the loop's tests
dict set spec grid {a {1 2 3} b {1 2}}
dict set spec bounds {delay_ps 20}
dict set spec choice {delay_ps * energy_fj * area_um2}
dict set spec seed 1
