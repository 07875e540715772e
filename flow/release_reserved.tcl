# released after the dead-logic pass, because the clock tree must reconnect their clock pins
unset_dont_touch [get_cells {mode_q[2]* mode_q[3]*}]
