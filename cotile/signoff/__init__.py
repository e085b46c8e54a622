"""Layout sign-off runners (issue 4): each writes a readable tool script into
build/<kit>/signoff/<step>/ and runs it.  Magic drc(full), the kit's KLayout DRC deck,
Magic extraction (`extract do local`) to SPICE, netgen LVS with the kit's setup file
(pass only on a unique match AND no property errors), parasitic extraction."""

# The kits whose oscillator is laid out: the layout sign-off runs here only, and the spec check's
# area row reads the drawn block on these (cotile/check.py); elsewhere it holds the hand estimate.
LAID_OUT = ("sky130",)
