foreach inst [get_cells *] {
  set_dont_touch $inst
}
