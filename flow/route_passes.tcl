# the router was started with -single_step_dr, so its passes run here. Clips of 14 and 21 global
# routing cells in place of the stock 7, and no maze retry in the first pass, take about a third of
# the stock schedule's processor time (failure note "flow: over its CPU budget").

# size, offset, maze iterations, DRC, marker and fixed shape costs, marker decay, rip-up mode
# (1 all nets, 0 nets of violations, 2 nets near them), follow guides
set route_all {14 0 1 8 0 8 0.95 1 1}
set route_violations {
  {21 -10 8 8 32 16 0.95 0 0}
  {14 -7 8 8 32 16 0.95 0 0}
  {14 -3 8 8 32 16 0.95 0 0}
  {7 -1 8 8 32 16 0.95 0 0}
  {7 -2 8 8 32 16 0.95 0 0}
  {7 -3 8 8 32 16 0.95 0 0}
  {7 -4 8 8 32 16 0.95 0 0}
  {7 -5 8 8 32 16 0.95 0 0}
  {7 -6 8 8 32 16 0.95 0 0}
  {7 0 8 16 32 24 0.95 0 0}
  {7 -1 8 16 32 24 0.95 0 0}
  {7 -2 8 16 32 24 0.95 0 0}
  {7 -3 8 16 32 24 0.95 0 0}
  {7 -4 8 16 32 24 0.95 0 0}
  {7 -5 8 16 32 32 0.95 0 0}
  {7 -6 8 16 32 32 0.95 0 0}
  {7 -3 8 8 32 32 0.95 1 0}
  {7 0 8 32 32 32 0.95 0 0}
  {7 -1 8 32 32 32 0.95 0 0}
  {7 -2 8 32 32 80 0.95 0 0}
  {7 -3 8 32 32 80 0.95 0 0}
  {7 -4 8 32 32 80 0.95 0 0}
  {7 -5 8 8 32 80 0.95 2 0}
  {7 -6 8 32 32 80 0.95 0 0}
  {5 -2 8 8 32 80 0.95 1 0}
}

drt::step_dr {*}$route_all
foreach pass $route_violations {
  if { [drt::detailed_route_num_drvs] == 0 } {
    break
  }
  drt::step_dr {*}$pass
}
drt::step_end
