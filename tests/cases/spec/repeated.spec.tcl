set spec {seed 1 grid {wn 0.74} seed 2}
