target margin 0.20 1 {first}
target margin 0.25 1 {second}
