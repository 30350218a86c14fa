set wn 0.74
set wp 1.12
