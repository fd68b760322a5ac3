# Cnt.a one grid step past the stack gate pitch
Cnt.a 0.165 {one grid step over the pitch}
