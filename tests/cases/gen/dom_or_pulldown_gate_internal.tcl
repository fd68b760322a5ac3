# a pull-down gate on an inner net instead of its input
family dom_or
changes {MC gate foot}
refused {device MC gate is foot; the domino placer draws a pull-down on a data input}
