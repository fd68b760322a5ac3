* a deck that ngspice finishes at once, for the job pool
V1 a 0 1
R1 a 0 1k
.control
op
echo "char end"
quit
.endc
.end
