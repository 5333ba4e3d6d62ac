# ----------------------------------------------------------------------------
# core/__init__.py  Kit, configuration, extraction, sessions, cache, workers, waveforms and deck helpers
# ----------------------------------------------------------------------------
