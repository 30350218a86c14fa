set spec {function}
