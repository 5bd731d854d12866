# Layout generator test case: a layer that Magic does not know
box values 0um 0um 1um 1um; paint nokit_metal
puts "LAYOUT-DONE"
quit -noprompt
