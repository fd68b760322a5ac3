# M1.b one grid step past the track pitch
M1.b 0.265 {one grid step over the pitch}
