trim search alone: the production code of the run's corner

.include ../../benches/frontend.inc
.include ../../benches/trim_search.inc
.end
