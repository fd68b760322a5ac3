# two pull-down devices on input A, none on B
family dom_or
changes {MB gate A}
refused {device MB gate is A, which drives MA already; the domino placer draws one pull-down an input}
