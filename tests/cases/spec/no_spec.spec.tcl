# Y is the inverse of A
set grid {wn {0.52 0.74}}
