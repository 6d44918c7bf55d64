Design failures
===============

Each entry is a failure met while building cupchop, with its cause and fix.

