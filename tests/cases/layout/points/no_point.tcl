set wn 0.50
set wp 0.80
