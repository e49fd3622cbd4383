# Measurements on layouts, netlists and waveforms
