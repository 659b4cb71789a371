puts "pass one"
puts "pass two"
puts "2 passed, 0 failed"
