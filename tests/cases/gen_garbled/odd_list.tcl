# an odd number of words, so no key and value pairs
family dom_or changes
