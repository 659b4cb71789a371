puts "pass one"
puts "FAIL listed_case: a case that fails and is a known miss"
puts "1 passed, 1 failed"
