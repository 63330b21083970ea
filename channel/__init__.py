"""Ranzel channel models"""
