# One kit device drawn by the kit's own generator, written as GDS.
# APF_DEVICE names the generator, APF_CELL the cell, APF_PARAMS its parameters.
set device $env(APF_DEVICE)
set cell $env(APF_CELL)
set out $env(APF_GDS)

load $cell
box values 0 0 0 0
set parameters [dict merge [sky130::${device}_defaults] $env(APF_PARAMS)]
set parameters [sky130::${device}_check $parameters]
sky130::${device}_draw $parameters

select top cell
gds write $out
quit -noprompt
