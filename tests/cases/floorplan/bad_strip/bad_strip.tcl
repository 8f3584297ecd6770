# bad_strip: a strip line without its braces
cell bad_strip -sites 5

strip n B:VSS S:VSS G:A:560 D:Y G:A:560 S:VSS B:VSS
