# Magic: write a cell's LEF abstract from its GDS, every port label a pin and the rest obstruction
gds readonly true
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
lef write $::env(LEF_OUT) -hide
quit -noprompt
