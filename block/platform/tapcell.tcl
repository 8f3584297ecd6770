# cohard tap and end cells

# Close every row with cohard_tap_1 and add taps on the tapcell checkerboard at
# 40 um, which leaves row segments wider than cohard_fa_1. Every cell carries
# its own rings, so the taps tie no well that a cell leaves open.
cut_rows -endcap_master cohard_tap_1
tapcell -distance 40 -tapcell_master cohard_tap_1 -endcap_master cohard_tap_1
