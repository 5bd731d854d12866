# Capacitance case: a 20 um by 5 um metal1 plate over bare substrate, labelled plate, and a substrate tap
# labelled vss 20 um away, beyond the 8 um side halo of the extraction
box values 0um 0um 20um 5um; paint metal1
box values 9um 2um 11um 3um; label plate c metal1
box values 40um 0um 41um 1um; paint psubdiffcont
box values 39.9um -0.1um 41.1um 1.1um; paint locali
box values 40um 0um 41um 1um; label vss c locali
