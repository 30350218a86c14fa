set point {wn 0.74 wp 1.12 wni 0.50 wpi 0.75 wk 0.30 lk 0.13 wno 0.74 wpo 1.12 wnv 0.52 wpv 0.60 wnq 0.52 wpq 0.80 wnr 0.52 wpr 0.60 wne 0.30 wpe 0.80 wne2 0.30 wpe2 0.60}
