* stand-in for the corner header; this folder has no qcrit.tsv
.param vdd=1.08
