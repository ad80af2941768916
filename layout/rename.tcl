# the drawn ring written again as cell ring_fingers, run by make in build/layout
gds read $env(RING_GDS)
load ring
cellname rename ring ring_fingers
select top cell
gds write ring_fingers.gds
quit -noprompt
