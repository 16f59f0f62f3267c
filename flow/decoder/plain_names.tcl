# Plain names after clock tree synthesis

# The parasitics reader matches no name with brackets, so the clock tree named after inputs[6]
# and the registers named after code[2:0] would be timed without their wires.
# Rename every cell and inner net that has one, and leave the ports' nets as they are.
set block [ord::get_db_block]
set renamed 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [regexp {[][]} $name] } {
    # Replace each bracket by an underscore
    set plain [string map {[ _ ] _ \\ {}} $name]
    if { [$block findInst $plain] != "NULL" } {
      error "plain_names: $plain already exists"
    }
    $inst rename $plain
    incr renamed
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if { [regexp {[][]} $name] && [llength [$net getBTerms]] == 0 } {
    set plain [string map {[ _ ] _ \\ {}} $name]
    if { [$block findNet $plain] != "NULL" } {
      error "plain_names: $plain already exists"
    }
    $net rename $plain
    incr renamed
  }
}
puts "plain_names: renamed $renamed cells and nets"
