# a pull-down whose body is the foot net
family dom_or
changes {MA bulk foot}
refused {device MA bulk is foot; the domino placer draws it on VSS}
