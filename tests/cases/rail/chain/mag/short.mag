magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
use dom_or4_k3  dom_or4_k3_0
timestamp 1
transform 1 0 768 0 1 0
box 0 0 1536 756
use tap_end  tap_end_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 768 756
use tap_end  tap_end_1
timestamp 1
transform 1 0 2304 0 1 0
box 0 0 768 756
<< end >>
