* Kit-count case: an instance of a cell that nobody defines
xmissing a 0 nowhere_cell
.end
