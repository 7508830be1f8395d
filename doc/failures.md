# Design failures

Each failure met while building the modulator, with its cause and the fix.
