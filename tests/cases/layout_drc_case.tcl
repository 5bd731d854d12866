# Layout generator test case: two metal1 squares of 0.04 um2 (under the 0.083 um2 minimum)
# at opposite corners of a 3 um by 2 um outline
box values 0um 0um 0.2um 0.2um; paint metal1
box values 2.8um 1.8um 3um 2um; paint metal1
