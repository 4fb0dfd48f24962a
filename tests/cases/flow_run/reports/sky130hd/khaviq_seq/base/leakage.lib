library ("leakage") {
    nom_voltage : 1.9500000000;
}
