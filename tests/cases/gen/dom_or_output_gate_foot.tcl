# output NMOS gate on the foot net instead of the dynamic node
family dom_or
changes {MNOUT1 gate foot}
refused {device MNOUT1 gate is foot; the domino placer draws it on dynamic}
