# one pull-down straight to VSS, past the foot
family dom_or
changes {MB source VSS}
refused {device MB source is VSS; the domino placer draws it on foot}
