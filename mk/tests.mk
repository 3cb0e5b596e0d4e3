# shared test helpers
$(tests): tests/scratch.hpp tests/expect_failure.hpp
