# cohard repair without buffers

# Leave out buffer insertion, because the first release has no buffer cell
# and repair_design stops on that. The block report lists slew and
# capacitance violations from OpenSTA instead.
proc repair_design_helper { } {
  puts "cohard: repair_design left out, the library has no buffer cell"
}

# Leave out clock tree synthesis, which looks for clock buffers even though
# the block's only clock is virtual and has no sink
proc clock_tree_synthesis { args } {
  puts "cohard: clock_tree_synthesis left out, the block has no clock pin"
}
