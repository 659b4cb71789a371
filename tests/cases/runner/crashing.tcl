puts "pass one"
error "stops before its closing line"
