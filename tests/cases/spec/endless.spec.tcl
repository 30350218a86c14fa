dict set spec seed 1
while 1 {}
