"""Post scripts that turn the benches' wrdata waveforms into sign-off figures."""
