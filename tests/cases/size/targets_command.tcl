target margin 0.20 1 {ok}
set x 1
