puts "pass one"
puts "FAIL listed_case: a case that fails and is a known miss"
puts "FAIL unlisted_case: a case that fails and is not listed"
puts "1 passed, 2 failed"
