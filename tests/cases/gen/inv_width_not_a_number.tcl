# a width that is not a number
family inv
changes {MN w wide}
refused {device MN w is 'wide', not a size in um}
