cell inv_1
width 2.88
this line is not a pair of words
