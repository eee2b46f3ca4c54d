* phasegen
