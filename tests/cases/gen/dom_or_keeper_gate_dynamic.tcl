# keeper gate on the dynamic node instead of Y
family dom_or
changes {MKEEP gate dynamic}
refused {device MKEEP gate is dynamic; the domino placer draws it on Y or on a net of its own}
