# shared test helpers
$(tests): tests/scratch.hpp
