# capacitance-only extraction of the drawn ring with parallel fingers merged into one device,
# run by make in the output folder; layout/merged_netlist.py turns it into the ring's subcircuit
gds read $env(RING_GDS)
load ring
select top cell
extract all
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o ring_magic.spice
quit -noprompt
