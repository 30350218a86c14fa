set spec(grid) {wn {0.52 0.74}}
