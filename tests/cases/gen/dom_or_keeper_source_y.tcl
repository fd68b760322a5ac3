# keeper source on Y instead of VDD
family dom_or
changes {MKEEP source Y}
refused {device MKEEP source is Y; the domino placer draws it on VDD}
