# ref_settle, attempt 1: followers from the start of the supply ramp

A scratch copy of the reference cell (schematic) had a pin ASSIST, high from the start of the
supply ramp for 5 ms. While it was high the core node was cut from VREF and the tree's output
from PW, and two five-transistor followers copied the core onto VREF and the selected tap onto
PW, drawing about 0.3 uA only while ASSIST was high.

Result: the tree's NMOS turn-on charge lifted the taps to 0.77 V during the ramp, and the PW
follower copied that onto PW, 0.72 V against VMID 0.51 V. M2 was forward-biased by 0.47 V, which
breaks body_reverse_bias. Not kept. The full table is in notes/settling-assist.md.
