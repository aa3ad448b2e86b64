# Signal pins of rom_bist on its top edge, at fixed places, because the macro's wiring reaches
# them there. Left to the pin placer they move with the signature, which is part of the logic,
# so every code file would give other places. The order follows the macro's channels above.
place_pin -pin_name ba[0] -layer Metal2 -location {42.72 56.06} -force_to_die_boundary
place_pin -pin_name ba[1] -layer Metal2 -location {48.48 56.06} -force_to_die_boundary
place_pin -pin_name ba[2] -layer Metal2 -location {44.64 56.06} -force_to_die_boundary
place_pin -pin_name ba[3] -layer Metal2 -location {49.44 56.06} -force_to_die_boundary
place_pin -pin_name ba[4] -layer Metal2 -location {46.56 56.06} -force_to_die_boundary
place_pin -pin_name ba[5] -layer Metal2 -location {43.68 56.06} -force_to_die_boundary
place_pin -pin_name clk -layer Metal2 -location {47.52 56.06} -force_to_die_boundary
place_pin -pin_name d[0] -layer Metal2 -location {13.92 56.06} -force_to_die_boundary
place_pin -pin_name d[1] -layer Metal2 -location {14.88 56.06} -force_to_die_boundary
place_pin -pin_name d[2] -layer Metal2 -location {17.76 56.06} -force_to_die_boundary
place_pin -pin_name d[3] -layer Metal2 -location {23.52 56.06} -force_to_die_boundary
place_pin -pin_name done -layer Metal2 -location {37.92 56.06} -force_to_die_boundary
place_pin -pin_name pass -layer Metal2 -location {30.24 56.06} -force_to_die_boundary
place_pin -pin_name rst_n -layer Metal2 -location {41.76 56.06} -force_to_die_boundary
