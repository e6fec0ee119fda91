proc fail {message} {
  puts "Error: $message"
  exit 1
}

proc setting {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    fail "environment variable $name is not set"
  }
  return [string trim $::env($name)]
}

proc step {description script} {
  if {[catch {uplevel 1 $script} result]} {
    regsub {^Error: } $result {} result
    fail "$description: $result"
  }
  return $result
}
