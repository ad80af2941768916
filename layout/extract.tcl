# capacitance-only extraction of the cell in the current folder, for layout/node_wiring.py
load ring
select top cell
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o ring.spice
quit -noprompt
