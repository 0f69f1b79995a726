target margin 0.2x 1 {not a number}
