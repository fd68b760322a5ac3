# precharge source on Y instead of VDD
family dom_or
changes {MPRE1 source Y}
refused {device MPRE1 source is Y; the domino placer draws it on VDD}
