# fill_wide: rings only, wide enough to leave a hole in each ring
cell fill_wide -sites 3
class CORE SPACER
