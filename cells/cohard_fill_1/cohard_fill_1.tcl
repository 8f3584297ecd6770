# cohard_fill_1
cell cohard_fill_1 -sites 1
class CORE SPACER
