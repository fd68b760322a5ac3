magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< labels >>
rlabel metal3 0 568 9888 608 0 D
port 1 nsew signal input
rlabel metal2 1372 21 1412 325 0 PH1
port 2 nsew clock input
rlabel metal2 4636 21 4676 325 0 PH2
port 3 nsew clock input
rlabel metal2 7900 21 7940 325 0 PH3
port 4 nsew clock input
<< properties >>
string FIXED_BBOX 0 0 9888 756
<< end >>
