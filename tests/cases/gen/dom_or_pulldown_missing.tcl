# input D kept as a port, its pull-down gone
family dom_or
remove {MD}
refused {port D drives no pull-down device; the domino placer draws one for each data input}
