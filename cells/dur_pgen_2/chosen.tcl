set point {wc 0.30 ld 1.15 wna 0.50 wpa 0.56 wno 0.74 wpo 1.12}
