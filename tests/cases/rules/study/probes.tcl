# Probes of the rules study, written by lineslice rules -probes
set probes {
    {id 1 cell probe_0001 statement 0 line 35 kind width layers allm1 rules M1.a value 0.16 offset 0.0 level at drawn 0.1600 box {-3.000 -3.000 3.160 5.000} message {Metal1 width < %d (M1.a)} magic {} magic_own 0}
    {id 2 cell probe_0002 statement 0 line 35 kind width layers allm1 rules M1.a value 0.16 offset 0.0 level below drawn 0.1550 box {12.000 -3.000 18.155 5.000} message {Metal1 width < %d (M1.a)} magic {{Metal1 width < 0.16um (M1.a)}} magic_own 1}
    {id 3 cell probe_0003 statement 1 line 36 kind spacing layers {allm1 allm1} rules M1.b value 0.18 offset 0.0 level at drawn 0.1800 box {27.000 -3.000 33.780 5.000} message {Metal1 spacing < %d (M1.b)} magic {} magic_own 0}
    {id 4 cell probe_0004 statement 1 line 36 kind spacing layers {allm1 allm1} rules M1.b value 0.18 offset 0.0 level below drawn 0.1750 box {42.000 -3.000 48.775 5.000} message {Metal1 spacing < %d (M1.b)} magic {{Metal1 spacing < 0.18um (M1.b)}} magic_own 1}
    {id 5 cell probe_0005 statement 2 line 40 kind width layers ndc/m1 rules Cnt.a value 0.16 offset 0.0 level at drawn 0.1600 box {57.000 -3.000 63.160 5.000} message {Contact width < %d (Cnt.a)} magic {} magic_own 0}
    {id 6 cell probe_0006 statement 4 line 50 kind width layers allpoly rules Gat.a value 0.14 offset 0.0 level at drawn 0.1400 box {72.000 -3.000 78.140 5.000} message {poly width < %d (Gat.a)} magic {} magic_own 0}
    {id 7 cell probe_0007 statement 4 line 50 kind width layers allpoly rules Gat.a value 0.14 offset 0.0 level below drawn 0.1350 box {87.000 -3.000 93.135 5.000} message {poly width < %d (Gat.a)} magic {{poly width < 0.14um (Gat.a)}} magic_own 1}
    {id 8 cell probe_0008 statement 5 line 55 kind spacing layers {v2 v2} rules V2.b value 0.2 offset 0.01 level at drawn 0.2000 box {102.000 -3.000 108.600 5.000} message {via2 spacing < %d (V2.b - 2 * V2.c)} magic {} magic_own 0}
    {id 9 cell probe_0009 statement 5 line 55 kind spacing layers {v2 v2} rules V2.b value 0.2 offset 0.01 level below drawn 0.1950 box {117.000 -3.000 123.595 5.000} message {via2 spacing < %d (V2.b - 2 * V2.c)} magic {{via2 spacing < 0.2um (V2.b - 2 * V2.c)}} magic_own 1}
    {id 10 cell probe_0010 statement 5 line 55 kind spacing layers {v2 v2} rules V2.b value 0.21 offset 0.01 level corrected_at drawn 0.2100 box {132.000 -3.000 138.610 5.000} message {via2 spacing < %d (V2.b - 2 * V2.c)} magic {} magic_own 0}
    {id 11 cell probe_0011 statement 5 line 55 kind spacing layers {v2 v2} rules V2.b value 0.21 offset 0.01 level corrected_below drawn 0.2050 box {147.000 -3.000 153.605 5.000} message {via2 spacing < %d (V2.b - 2 * V2.c)} magic {} magic_own 0}
    {id 12 cell probe_0012 statement 6 line 60 kind width layers allm3 rules M3.a value 0.2 offset 0.0 level at drawn 0.2000 box {162.000 -3.000 168.200 5.000} message {Metal3 width < %d (M3.a)} magic {} magic_own 0}
    {id 13 cell probe_0013 statement 6 line 60 kind width layers allm3 rules M3.a value 0.2 offset 0.0 level below drawn 0.1950 box {177.000 -3.000 183.195 5.000} message {Metal3 width < %d (M3.a)} magic {} magic_own 0}
    {id 14 cell probe_0014 statement 7 line 65 kind spacing layers {alldiff alldiff} rules Act.b value 0.21 offset 0.0 level at drawn 0.2100 box {192.000 -3.000 198.510 5.000} message {Diffusion spacing < %d (Act.b)} magic {} magic_own 0}
    {id 15 cell probe_0015 statement 7 line 65 kind spacing layers {alldiff alldiff} rules Act.b value 0.21 offset 0.0 level below drawn 0.2050 box {207.000 -3.000 213.505 5.000} message {Diffusion spacing < %d (Act.b)} magic {{Diffusion spacing < 0.21um (Act.b)}} magic_own 1}
}
set unprobed {
    {statement 2 line 40 kind width names Cnt.a rules Cnt.a level below message {Contact width < %d (Cnt.a)} reason {Magic's GDS output writes no cut into an area smaller than the cut, so a smaller ndc holds nothing for the deck to flag}}
    {statement 3 line 45 kind cifmaxwidth names nmosi.b rules nmosi.b message {Deep N-well enclosure of N-diffusion in P-well < 1.24um (nmosi.b)} reason {works on a CIF layer that Magic derives, not on painted types}}
}
