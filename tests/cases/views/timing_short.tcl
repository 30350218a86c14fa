# Fixture for views.test, in the form that the cfgbit_timing testbench writes, with hold_fall a row short.
tt {
    PA {
        setup_rise {{70 200 280} {190 300 370} {290 380 460}}
        setup_fall {{65 37 37} {176 124 119} {256 191 172}}
        hold_rise {{-68 -199 -274} {-189 -290 -358} {-280 -374 -450}}
        hold_fall {{-63 -33 -30} {-173 -119 -111} }
        width_high {80 219 319}
    }
}
