# No corrections
