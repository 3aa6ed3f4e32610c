# scl-rampart
