# cohard_tap_1
cell cohard_tap_1 -sites 1
class CORE WELLTAP

# Contacted ties over the whole width of both bands
strip n {B:VSS}
strip p {B:VDD}
