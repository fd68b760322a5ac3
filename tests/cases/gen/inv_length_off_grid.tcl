# gates between grid steps, which Magic would round
family inv
changes {MN l 0.1333 MP l 0.1333}
refused {device MN l is 0.1333, off the 0.005 um grid that the pair placer draws on}
