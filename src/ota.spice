* ota
