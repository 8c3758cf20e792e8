foreach inst [get_cells *] {
  unset_dont_touch $inst
}
