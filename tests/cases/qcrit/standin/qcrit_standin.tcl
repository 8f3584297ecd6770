# qcrit_standin
cell qcrit_standin -sites 5

# A struck node s with NMOS drains, buffered to Y, which has PMOS drains only
strip n {B:VSS S:VSS G:A:500 D:s G:A:500 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:500 D:Y G:A:500 S:VDD B:VDD}
