# Measurement package tests
