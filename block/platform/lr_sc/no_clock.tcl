# The decoder has no clock net, only a virtual clock for its port budgets, so there is no tree to
# build, and clock_tree_synthesis would stop for want of a clock buffer (RSZ-0110).
proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped: the block has no clock net"
}
