# pin access and detailed routing share their work evenly between threads, so they take more of
# them than the rest of the flow does
set_thread_count $::env(ROUTE_THREADS)
