target margin 0.20 {missing why}
