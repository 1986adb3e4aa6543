# Reads the Liberty file named by $LIBERTY. The caller fails the step on any warning, because a
# library that OpenSTA only partly reads times wrongly.
set path $::env(LIBERTY)
if {[catch {read_liberty $path} message]} {
  puts "error: $message"
  exit 1
}
puts "read $path"
exit 0
