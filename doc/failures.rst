Design failures
===============

Each failure met while building the design, with its cause and its fix.

