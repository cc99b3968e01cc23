"""Segcal model"""
