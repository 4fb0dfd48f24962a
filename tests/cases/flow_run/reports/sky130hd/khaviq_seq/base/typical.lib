library ("typical") {
    nom_voltage : 1.8000000000;
}
