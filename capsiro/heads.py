"""Contact heads of the kit's generic poly resistor, whose model is sheet resistance alone."""

CONTACT = 0.17                 # licon on poly
SPACING = 0.17
ENCLOSURE = 0.08               # poly around licon, on each side
HEAD_MODEL = "mrcp1"           # the kit's poly contact resistance, 145 ohm at typical
TYPICAL_OHMS = 145.28
MAX_HEAD_SHARE = 0.05


def contacts_per_row(width):
    """Contacts that fit across a resistor of this width (um) in one row."""
    count = int((width - 2 * ENCLOSURE + SPACING) // (CONTACT + SPACING))
    if count < 1:
        raise ValueError(f"no contact fits across {width} um of poly")
    return count


def head_ohms(width, rows, contact_ohms=TYPICAL_OHMS):
    """Resistance of one head, its contacts in parallel."""
    return contact_ohms / (rows * contacts_per_row(width))
