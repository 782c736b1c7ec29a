# raw updated while valid was low

The first cosim smoke run showed raw = 2080 at 780 ns with valid low, because sample 10 was read while the divider was still busy.
raw was written on every read of an entry, while code was written only when the weight was ready, so the two disagreed about which sample they belonged to.
raw is now registered under the same condition as code and is cleared whenever test_mode is low.
